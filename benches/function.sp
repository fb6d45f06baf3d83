* function: VBAT triangle 0 to 4.5 to 0 V at the mid trim code
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

VSUP VSUP 0 PWL(0 0 500u 4.5 1000u 0)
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

* labelled nets of the core only, so the deck runs alike on drawn blocks
save v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
+ v(xdut.xcore.bg) v(xdut.xcore.bgok)

tran 0.1u 1000u 0 1u uic
wrdata function.txt v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
+ v(xdut.xcore.bg) v(xdut.xcore.bgok)
.endc
.end
