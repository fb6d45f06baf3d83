* iq: VBAT current at 3.6 V with the output high, from a transient
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

VSUP VSUP 0 PWL(0 0 100u 3.6 400u 3.6)
RSUP VSUP VBAT 10
RTRIM4 TRIM4 VBAT 10k
RTRIM3 TRIM3 0 10k
RTRIM2 TRIM2 0 10k
RTRIM1 TRIM1 0 10k
RTRIM0 TRIM0 0 10k
XDUT VBAT 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo
CLOAD OUT 0 2p

.control
set num_threads=1
tran 0.1u 400u 0 1u uic
wrdata iq.txt v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
.endc
.end
