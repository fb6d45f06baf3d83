* loop: pre-regulator loop gain, EA to PG join broken by a Tian probe
.include circuits/ascul_core.spice

VSUP VSUP 0 {vdd}
RSUP VSUP VBAT 10
RTRIM4 TRIM4 VBAT 10k
RTRIM3 TRIM3 0 10k
RTRIM2 TRIM2 0 10k
RTRIM1 TRIM1 0 10k
RTRIM0 TRIM0 0 10k
XDUT VBAT 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EA PG VBAT VBAT 0 ascul_core
CLOAD OUT 0 2p

* Voltage injection from PG to EA in the first run, current injection into PG in the second
VPROBE PG EA DC 0 AC {probe_v}
IPROBE 0 PG DC 0 AC {probe_i}
.param probe_v=1 probe_i=0

* The operating point starts from the running state, not the zero-current one
.nodeset v(xdut.vreg)=2.1 v(xdut.nbias)=1.08 v(xdut.pbias)=1.0 v(pg)=2.6 v(ea)=2.6
* and the divider near its operating point at code 16, OUT high, because
* Newton from 0 V overflowed a res_xhigh_po body at ss, -40 C
.nodeset v(xdut.trip)=1.45 v(xdut.xdiv.string_top)=2.69 v(xdut.xdiv.section4)=3.29
+ v(xdut.xdiv.hysteresis)=0.25 v(xdut.hyst)=0 v(out)=3.6

.control
set num_threads=1
op
let vreg = v(xdut.vreg)
let bg = v(xdut.bg)
let tap = v(xdut.trip)
echo "note: operating point VREG $&vreg V, BG $&bg V, TRIP $&tap V"
* res_xhigh_po can settle at a false operating point of hundreds of volts
let sane = (vreg gt 1.8) * (vreg lt 4.6) * (bg gt -0.1) * (bg lt 4.6) * (tap gt -0.1) * (tap lt 4.6)
ac dec 20 1 1G
let forward = v(pg)
let back = v(ea)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 1 1G
let through = i(vprobe)
let voltage_gain = -ac1.back/ac1.forward
let current_gain = ac2.through/(1 - ac2.through)
let loop_gain = (voltage_gain*current_gain - 1)/(2 + voltage_gain + current_gain)
let loop_db = vdb(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
let dc_db = loop_db[0]
echo "note: DC loop gain $&dc_db dB"
if op1.sane lt 0.5
  echo "note: the operating point is not the running state, or it is a false one"
  echo "phase_margin_deg = -999"
else
  if dc_db gt 0
    meas ac crossover when loop_db=0 fall=1
    meas ac phase find loop_phase at=crossover
    let margin = 180 + phase
    echo "note: unity-gain frequency $&crossover Hz"
    echo "phase_margin_deg = $&margin"
  else
    echo "note: no loop gain above 0 dB"
    echo "phase_margin_deg = -999"
  end
end
.endc
.end
