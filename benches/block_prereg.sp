* block_prereg: VREG of ascul_prereg alone, loop closed and biased from the bench

VBAT VBAT 0 PWL(0 0 20u {vdd})

* EA and PG joined, as the top level does
XDUT VBAT 0 VREG PG PG NBIAS ascul_prereg

* bench bias
* I_B into a bias unit, so NBIAS sits at VGS(I_B) as in the circuit
IBIAS 0 NBIAS 0.25u
XMBIAS NBIAS NBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vbat) v(vreg) v(pg) v(nbias) i(vbat)
tran 0.1u 300u 0 0.5u uic

* false solutions
let ceiling = vecmax(v(vbat)) + 0.3
let highest = vecmax(v(vreg))
if vecmax(v(pg)) gt highest
  let highest = vecmax(v(pg))
end
if vecmax(v(nbias)) gt highest
  let highest = vecmax(v(nbias))
end
let lowest = vecmin(v(vreg))
if vecmin(v(pg)) lt lowest
  let lowest = vecmin(v(pg))
end
if vecmin(v(nbias)) lt lowest
  let lowest = vecmin(v(nbias))
end

* settled output
meas tran vreg_early avg v(vreg) from=200u to=250u
meas tran vreg_end avg v(vreg) from=250u to=300u
meas tran pg_end find v(pg) at=300u
meas tran supply avg i(vbat) from=250u to=300u
let supply_ua = -supply*1e6
let drift_mv = (vreg_end - vreg_early)*1000
echo "note: PG $&pg_end V, VBAT current $&supply_ua uA, VREG moved $&drift_mv mV from the previous 50 us"

if (highest gt ceiling) or (lowest lt -0.3) or (abs(supply_ua) gt 1000)
  echo "note: a node left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VBAT drew over 1 mA, a false solution, so no figure"
else
  echo "vreg_v = $&vreg_end"
end
.endc
.end
