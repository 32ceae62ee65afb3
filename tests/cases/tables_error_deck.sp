* Deck that runs to its end but asks for a vector it does not have, for the log scan test
Vs s 0 1
Rs s 0 1k
.control
set num_threads=1
op
print v(nowhere)
.endc
.end
