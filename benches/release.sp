* release: VBAT at which the bias-good detector releases on a slow power-up
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

* 0 to 2.4 V in 1 ms, slow against every start-up and settling time
VSUP VSUP 0 PWL(0 0 1m 2.4)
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
save all @m.xdut.xcore.xtrip.xbgood.xmcopy.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xtrip.xbgood.xmsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xtrip.xbgood.xmref12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.5u 1m 0 2u uic

* release
let released = v(xdut.xcore.xtrip.bgok) - v(xdut.xcore.vreg)/2
meas tran release_v find v(vbat) when released=0 rise=1
meas tran highest_out max v(out)
let highest_mv = highest_out*1000
echo "note: highest output up to 2.4 V $&highest_mv mV"

* margin at 2.4 V
* The release level is both sinks plus a sixteenth of the reference, which
* the pull-up on BIASLOW adds through the decision device's gain of four.
let copy = abs(@m.xdut.xcore.xtrip.xbgood.xmcopy.msky130_fd_pr__pfet_g5v0d10v5[id])
let sink = abs(@m.xdut.xcore.xtrip.xbgood.xmsink1.msky130_fd_pr__nfet_g5v0d10v5[id])
let reference = abs(@m.xdut.xcore.xtrip.xbgood.xmref12.msky130_fd_pr__pfet_g5v0d10v5[id])
let level = 2*sink + reference/16
let ratio = copy/level
meas tran release_margin find ratio at=0.999m
.endc
.end
