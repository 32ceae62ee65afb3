* No isolbox device here: Magic extracts the isolbox as the wells of ISO and S only, and signoff's LVS
* refuses an isolbox in a schematic. ISO and VSS therefore reach no device in this netlist.
.subckt iso_nmos D G S ISO VSS
XM1 D G S S sg13_hv_nmos w=10u l=0.45u ng=2 m=1
.ends
