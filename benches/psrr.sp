* psrr: rejection of VBAT at VREG, 1 Hz to 100 kHz
.include circuits/ascul_core.spice
.include circuits/ascul_uvlo.spice

VSUP VSUP 0 DC {vdd} AC 1
RSUP VSUP VBAT 10
RTRIM4 TRIM4 VBAT 10k
RTRIM3 TRIM3 0 10k
RTRIM2 TRIM2 0 10k
RTRIM1 TRIM1 0 10k
RTRIM0 TRIM0 0 10k
XDUT VBAT 0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ascul_uvlo
CLOAD OUT 0 2p

.nodeset v(xdut.xcore.vreg)=2.1 v(xdut.xcore.nbias)=1.08 v(xdut.xcore.pbias)=1.0 v(xdut.pg)=2.6

.control
set num_threads=1
op
let vreg = v(xdut.xcore.vreg)
let bg = v(xdut.xcore.bg)
let tap = v(xdut.xcore.trip)
echo "note: operating point VREG $&vreg V, BG $&bg V, TRIP $&tap V"
* res_xhigh_po can settle at a false operating point of hundreds of volts
let sane = (vreg gt 1.8) * (vreg lt 4.6) * (bg gt -0.1) * (bg lt 4.6) * (tap gt -0.1) * (tap lt 4.6)
ac dec 20 1 100k
let rejection = -vdb(xdut.xcore.vreg)
meas ac worst min rejection
if op1.sane lt 0.5
  echo "note: the operating point is not the running state, or it is a false one"
  echo "min_db = -999"
else
  echo "min_db = $&worst"
end
.endc
.end
