two-port rc tee
* ----------------------------------------------------------------------------
* sp_tee.sp    known two-port for the raw-file reader
* ----------------------------------------------------------------------------

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in mid 20
C1 mid 0 1p
R2 mid out 30
.sp lin 10 1e9 2e9
.control
set filetype=ascii
run
write sp_tee.raw
.endc
.end
