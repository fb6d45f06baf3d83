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

* detector currents for the release margin
save v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
+ v(xdut.xcore.xtrip.bg) v(xdut.xcore.xtrip.bgok)
+ @m.xdut.xcore.xtrip.xbgood.xmcopy.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xtrip.xbgood.xmsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xtrip.xbgood.xmref12.msky130_fd_pr__pfet_g5v0d10v5[id]

tran 0.1u 1000u 0 1u uic
wrdata function.txt v(vbat) i(vsup) v(out) v(xdut.xcore.vreg) v(xdut.xcore.trip) v(xdut.xcore.hyst)
+ v(xdut.xcore.xtrip.bg) v(xdut.xcore.xtrip.bgok)
+ @m.xdut.xcore.xtrip.xbgood.xmcopy.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xtrip.xbgood.xmsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xtrip.xbgood.xmref12.msky130_fd_pr__pfet_g5v0d10v5[id]
.endc
.end
