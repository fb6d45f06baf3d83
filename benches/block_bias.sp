* block_bias: I_B of ascul_bias alone, from the current of its VREG supply

* VREG is held near where the pre-regulator puts it, not at VBAT, because the
* mirror's output resistance makes I_B follow its supply a little
.param vreg_level = 2.2
.csparam vreg_level = 2.2
VREG VREG 0 PWL(0 0 5u {vreg_level})
XDUT VREG 0 NBIAS PBIAS ascul_bias

* The core rests at zero current from uic, so a short current into NBIAS
* starts it, and the run then settles for 190 us without it
IKICK 0 NBIAS PULSE(0 1u 10u 1u 1u 2u 1)

.control
set num_threads=1
save v(vreg) v(nbias) v(pbias) i(vreg)
tran 0.1u 200u 0 0.5u uic

* false solutions
let ceiling = vreg_level + 0.3
let highest = vecmax(v(nbias))
if vecmax(v(pbias)) gt highest
  let highest = vecmax(v(pbias))
end
if vecmax(v(vreg)) gt highest
  let highest = vecmax(v(vreg))
end
let lowest = vecmin(v(nbias))
if vecmin(v(pbias)) lt lowest
  let lowest = vecmin(v(pbias))
end
if vecmin(v(vreg)) lt lowest
  let lowest = vecmin(v(vreg))
end

* settled supply current
meas tran supply_early avg i(vreg) from=100u to=150u
meas tran supply avg i(vreg) from=150u to=200u
meas tran nbias_end find v(nbias) at=200u
let ib_ua = -supply/2*1e6
let drift_pct = (supply - supply_early)/supply*100
echo "note: NBIAS $&nbias_end V, I_B moved $&drift_pct % from the previous 50 us"

if (highest gt ceiling) or (lowest lt -0.3) or (ib_ua gt 500)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VREG drew over 1 mA, a false solution, so no figure"
else
  echo "ib_ua = $&ib_ua"
end
.endc
.end
