{# PLACEMENT #}
{% macro pin(label, x, y, flip, net) %}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ flip }} {name=l_{{ label }} lab={{ net }}}
{%- endmacro %}
{% macro mos(name, x, y, nets) %}
{% set dev = devices[name] %}
{% set drain, gate, source, body = nets.split() %}
{# drain up on an nmos, down on a pmos #}
{% set side = -1 if dev.kind == "nmos" else 1 %}
C {sg13g2_pr/{{ dev.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} l={{ dev.l }}u w={{ dev.w }}u ng={{ dev.ng }} m={{ dev.m }} model={{ dev.model }} spiceprefix=X}
N {{ x - 20 }} {{ y }} {{ x - 40 }} {{ y }} {lab={{ gate }}}
{{ pin(name ~ "_g", x - 40, y, 0, gate) }}
N {{ x + 20 }} {{ y + 30 * side }} {{ x + 20 }} {{ y + 50 * side }} {lab={{ drain }}}
{{ pin(name ~ "_d", x + 20, y + 50 * side, 1, drain) }}
N {{ x + 20 }} {{ y - 30 * side }} {{ x + 20 }} {{ y - 50 * side }} {lab={{ source }}}
{{ pin(name ~ "_s", x + 20, y - 50 * side, 1, source) }}
{% if body == source %}
N {{ x + 20 }} {{ y }} {{ x + 20 }} {{ y - 30 * side }} {lab={{ source }}}
{%- else %}
N {{ x + 20 }} {{ y }} {{ x + 80 }} {{ y }} {lab={{ body }}}
{{ pin(name ~ "_b", x + 80, y, 1, body) }}
{%- endif %}
{%- endmacro %}
{% macro two_pin(name, x, y, top, bottom) %}
N {{ x }} {{ y - 30 }} {{ x }} {{ y - 50 }} {lab={{ top }}}
{{ pin(name ~ "_p", x, y - 50, 1, top) }}
N {{ x }} {{ y + 30 }} {{ x }} {{ y + 50 }} {lab={{ bottom }}}
{{ pin(name ~ "_m", x, y + 50, 1, bottom) }}
{%- endmacro %}
{% macro res(name, x, y, nets) %}
{% set dev = devices[name] %}
{% set top, bottom, body = nets.split() %}
C {sg13g2_pr/{{ dev.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} w={{ dev.w }}e-6 l={{ dev.l }}e-6 model={{ dev.model }} body={{ body }} spiceprefix=X b={{ dev.b }} m=1}
{{ two_pin(name, x, y, top, bottom) }}
{%- endmacro %}
{% macro cap(name, x, y, nets) %}
{% set dev = devices[name] %}
{% set top, bottom = nets.split() %}
C {sg13g2_pr/{{ dev.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} model={{ dev.model }} w={{ dev.w }}e-6 l={{ dev.l }}e-6 m={{ dev.m }} spiceprefix=X}
{{ two_pin(name, x, y, top, bottom) }}
{%- endmacro %}
{# A row places its devices 260 apart, each with its nets in the order of its SPICE line. #}
{% macro row(x, y, parts) %}
{% for name, nets in parts %}
{% set kind = devices[name].kind %}
{% if kind == "resistor" %}
{{ res(name, x + 260 * loop.index0, y, nets) }}
{% elif kind == "mim" %}
{{ cap(name, x + 260 * loop.index0, y, nets) }}
{% else %}
{{ mos(name, x + 260 * loop.index0, y, nets) }}
{% endif %}
{% endfor %}
{%- endmacro %}
{% macro heading(text, x, y) %}
T {{ "{%s}" % text }} {{ x }} {{ y }} 0 0 0.4 0.4 {layer=8}
{%- endmacro %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by make netlist from {{ sizing }} and {{ template }}, and copied here by make views. Edit those, not this file.} -600 -2000 0 0 0.3 0.3 {}
{# PORTS #}
C {iopin.sym} -500 -1600 0 1 {name=p1 lab=VIN}
C {iopin.sym} -500 -1540 0 1 {name=p2 lab=VSS}
C {opin.sym} -500 -1480 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -500 -1420 0 0 {name=p4 lab=VSENSE}
C {ipin.sym} -500 -1360 0 0 {name=p5 lab=VREF}
C {ipin.sym} -500 -1300 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -500 -1240 0 0 {name=p7 lab=VBST}
C {ipin.sym} -500 -1180 0 0 {name=p8 lab=VSW}
C {iopin.sym} -500 -1120 0 1 {name=p9 lab=VDRV}
C {iopin.sym} -500 -1060 0 1 {name=p10 lab=VINT}
{# FRONT END #}
{{ heading("front end", 0, -1800) }}
C {cascode_filter.sym} 200 -1600 0 0 {name=X1}
N 100 -1620 60 -1620 {lab=VIN}
{{ pin("X1_vin", 60, -1620, 0, "VIN") }}
N 100 -1580 60 -1580 {lab=VBST}
{{ pin("X1_vbst", 60, -1580, 0, "VBST") }}
N 300 -1620 340 -1620 {lab=VINT}
{{ pin("X1_vint", 340, -1620, 1, "VINT") }}
N 300 -1580 340 -1580 {lab=VG}
{{ pin("X1_vg", 340, -1580, 1, "VG") }}
N 200 -1520 200 -1500 {lab=VSS}
{{ pin("X1_vss", 200, -1500, 1, "VSS") }}
{{ mos("MP", 560, -1600, "VINT VPG VOUT VOUT") }}
{# BIAS #}
{{ heading("bias from IBIAS", 900, -1800) }}
{{ row(980, -1600, [
  ("NB0", "IBIAS IBIAS VSS VSS"),
  ("NB1", "PTD IBIAS VSS VSS"),
  ("NB2", "PD IBIAS VSS VSS"),
  ("NB2b", "PD IBIAS VSS VSS"),
  ("NB3", "PS IBIAS VSS VSS"),
]) -}}
{# OUTER AMPLIFIER #}
{{ heading("outer amplifier", 2600, -1800) }}
{{ row(2700, -1600, [
  ("PTD", "PTD PTD VDRV VDRV"),
  ("PT", "TAIL PTD VDRV VDRV"),
  ("P1", "VA VFB TAIL TAIL"),
  ("P2", "AD VREF TAIL TAIL"),
  ("N1", "AD AD VSS VSS"),
  ("N2", "VA AD VSS VSS"),
  ("CA", "VA VSS"),
]) -}}
{# VO FOLLOWER #}
{{ heading("VO follower and its bias", 0, -1200) }}
{{ row(100, -1000, [
  ("FO", "VSS VA VO VO"),
  ("CPT", "PTD VDRV"),
  ("RFB", "PTD PTF VSS"),
  ("CFB", "PTF VDRV"),
  ("FB", "VO PTF VDRV VDRV"),
  ("CVO", "VO VSS"),
]) -}}
{# PULL-UP AND BUFFER #}
{{ heading("pull-up and buffer", 1700, -1200) }}
{{ row(1800, -1000, [
  ("RP", "PD VPG VOUT VOUT"),
  ("PD", "PD PD VDRV VDRV"),
  ("RPF", "PD PG VSS"),
  ("CPF", "PG VDRV"),
  ("PU1", "VPG PG VDRV VDRV"),
  ("BUF", "VSS Z VPG VPG"),
]) -}}
{# SENSOR BIAS #}
{{ heading("sensor bias", 0, -600) }}
{{ row(100, -400, [
  ("RS", "PS VPG VOUT VOUT"),
  ("PS", "PS PS VDRV VDRV"),
  ("PSN", "VBN PSF VDRV VDRV"),
  ("PSP", "NSD PSF VDRV VDRV"),
  ("RSF", "PS PSF VSS"),
  ("CSF", "PSF VDRV"),
  ("NSD", "NSD NSD VSS VSS"),
  ("NSP", "VBP NSD VSS VSS"),
  ("DN", "DNM VBN VO VO"),
  ("DNC", "VBN VBN DNM VO"),
  ("DP", "VBP VBP VO VO"),
]) -}}
{# DIVIDER AND BLEEDER #}
{{ heading("divider and bleeder", 3000, -600) }}
{{ row(3100, -400, [
  ("R1", "VSENSE VFB VSS"),
  ("R2", "VFB VSS VSS"),
  ("CFF", "VSENSE VFB"),
  ("RB", "VOUT VSS VSS"),
]) -}}
{# SENSORS AND Z #}
{{ heading("sensors and Z", 0, 0) }}
{{ row(100, 200, [
  ("SN", "SNM VBN VOUT VOUT"),
  ("SNC", "SND VBN SNM VOUT"),
  ("SP", "SPD VBP VOUT VOUT"),
  ("MZD", "SND SND VDRV VDRV"),
  ("MZ1", "Z SND VDRV VDRV"),
  ("MND", "SPD SPD VSS VSS"),
  ("MN1", "Z SPD VSS VSS"),
  ("CZ", "Z VSS"),
]) -}}
{# COUT AND CDRV #}
{{ heading("COUT and CDRV", 2300, 0) }}
{{ row(2400, 200, [
  ("CM", "VSS VOUT VSS VSS"),
  ("CMM", "VOUT VSS"),
  ("CD", "VSS VDRV VSS VSS"),
  ("CDM", "VDRV VSS"),
]) -}}
