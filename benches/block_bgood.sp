* block_bgood: ascul_bgood alone beside ascul_bias on a VREG source

* 0 to 2.2 V at 2.4 V/ms, slow against the detector's settling, then held
VREG VREG 0 PWL(0 0 917u 2.2 1.2m 2.2)
XBIAS VREG 0 NBIAS PBIAS ascul_bias

* The core rests at zero current from uic, and 1 nA into NBIAS starts it
* wherever VREG lets it run. That is under 1% of I_B.
ISTART 0 NBIAS DC 1n

* detector on its own ammeter
VMETER VREG VDET 0
XDUT VDET 0 PBIAS BG BGOK BGB ascul_bgood

* sinks against the reference
* A second detector has its copy off and BG held at 0.3 V, where the BG diode
* and the decision device are off and both sinks conduct. Four bench diodes of
* the reference's size on its labelled REF carry the reference current.
VBG BGHELD 0 0.3
XRATIO VREG 0 VREG BGHELD RATIOOK RATIOB ascul_bgood
EREF REFCOPY 0 xratio.ref 0 1
XMRD1 REFCOPY REFCOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD2 REFCOPY REFCOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD3 REFCOPY REFCOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD4 REFCOPY REFCOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vreg) v(pbias) v(nbias) v(bg) v(bgok) v(bgb) v(xratio.ref) i(vmeter) i(vbg) i(eref)
tran 0.5u 1.2m 0 1u uic

* release, 9 V if BGOK never rises
let released = v(bgok) - v(vreg)/2
let release_v = 9
meas tran release_v find v(vreg) when released=0 rise=last

* supply current and sinks, settled at 2.2 V
meas tran supply avg i(vmeter) from=1.1m to=1.2m
meas tran sinks avg i(vbg) from=1.1m to=1.2m
meas tran reference avg i(eref) from=1.1m to=1.2m
let current_ua = supply*1e6
let sink_ratio = abs(sinks)/abs(reference)/2

* false solutions
let ceiling = 2.5
let highest = vecmax(v(vreg))
let lowest = vecmin(v(vreg))
foreach node v(pbias) v(nbias) v(bg) v(bgok) v(bgb) v(xratio.ref)
  if vecmax($node) gt highest
    let highest = vecmax($node)
  end
  if vecmin($node) lt lowest
    let lowest = vecmin($node)
  end
end
if (highest gt ceiling) or (lowest lt -0.3) or (current_ua gt 1000)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VREG drew over 1 mA, a false solution, so no figure"
else
  echo "release_v = $&release_v"
  echo "current_ua = $&current_ua"
  echo "sink_ratio = $&sink_ratio"
end
.endc
.end
