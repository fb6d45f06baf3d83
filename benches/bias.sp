* bias: VGS(I_B) over temperature, VREG and headroom at VBAT = 2.05 V
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

VSUP VSUP 0 {vdd}
RSUP VSUP VBAT 10
RTRIM4 TRIM4 VBAT 10k
RTRIM3 TRIM3 0 10k
RTRIM2 TRIM2 0 10k
RTRIM1 TRIM1 0 10k
RTRIM0 TRIM0 0 10k
XDUT VBAT 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo
CLOAD OUT 0 2p
.nodeset v(xdut.xcore.vreg)=2.1 v(xdut.xcore.nbias)=1.08 v(xdut.xcore.pbias)=1.0 v(xdut.pg)=2.6
* Without a start for the brown-out reset's nodes and for the decision, gmin
* stepping at VBAT = 2.05 V, tt, took the divider's res_xhigh_po out of range.
.nodeset v(xdut.xcore.xtrip.peak)=3.2 v(xdut.xcore.xtrip.reset)=0 v(xdut.xcore.hyst)=2.0 v(xdut.xcore.xtrip.x2)=0

.control
set num_threads=1

* VGS of the bias unit at I_B over temperature, VBAT at the corner's vdd
foreach t -40 27 85
  set temp=$t
  op
  let vgs_mv = v(xdut.xcore.nbias)*1000
  let resistor_mv = v(xdut.xcore.xbias.nr)*1000
  let vreg = v(xdut.xcore.vreg)
  echo "note: $t C, VGS(I_B) $&vgs_mv mV, bias resistor $&resistor_mv mV, VREG $&vreg V"
end

* VREG and the headroom left in each VREG branch at the lowest working VBAT
alter vsup dc=2.05
set temp=-40
op
let vreg = v(xdut.xcore.vreg)
let vgs_mv = v(xdut.xcore.nbias)*1000
let pass_mv = (v(vbat) - v(xdut.xcore.vreg))*1000
let core_diode = v(xdut.xcore.vreg) - v(xdut.xcore.nbias)
let core_resistor = v(xdut.xcore.pbias) - v(xdut.xcore.xbias.nr)
let stack = v(xdut.xcore.vreg) - v(xdut.xcore.xpre.n1)
echo "note: VBAT 2.05 V, -40 C, VREG $&vreg V, pass device drop $&pass_mv mV, VGS(I_B) $&vgs_mv mV"
echo "note: VSD of the core mirror on the diode side $&core_diode V, VDS of the wide pair $&core_resistor V"
echo "note: VSG of the upper stack diode $&stack V"
.endc
.end
