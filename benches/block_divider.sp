* block_divider: tap ratios of ascul_divider alone, code 16, hysteresis section shorted, in both tops

VBAT VBAT 0 PWL(0 0 20u {vdd})

* code 16
RTRIM4 TRIM4 VBAT 10k
RTRIM3 TRIM3 0 10k
RTRIM2 TRIM2 0 10k
RTRIM1 TRIM1 0 10k
RTRIM0 TRIM0 0 10k

* HYST high, at the level of VREG that drives it in the circuit
.param hyst_level = 2.2
VHYST HYST 0 PWL(0 0 20u {hyst_level})

* one-cell strap, SENSE and TOP on VBAT
XDUT VBAT VBAT 0 TRIP HYST 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider

* two-cell strap: SENSE at the pack, twice VBAT, TOP inside, RANGE on VBAT
VSENSE SENSE 0 PWL(0 0 20u {2*vdd})
XPACK SENSE TOP2 0 TRIP2 HYST VBAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider

.control
set num_threads=1
save v(vbat) v(trip) v(hyst) i(vbat) v(sense) v(trip2) v(top2) i(vsense)
tran 0.1u 50u 0 0.25u uic

* false solutions
let ceiling = vecmax(v(sense)) + 0.3
let highest = max(vecmax(v(trip)), max(vecmax(v(trip2)), vecmax(v(top2))))
let lowest = min(vecmin(v(trip)), min(vecmin(v(trip2)), vecmin(v(top2))))
meas tran supply avg i(vbat) from=40u to=50u
meas tran pack avg i(vsense) from=40u to=50u
let supply_ua = -supply*1e6
let pack_ua = -pack*1e6

* settled ratio
meas tran vbat_end avg v(vbat) from=40u to=50u
meas tran trip_end avg v(trip) from=40u to=50u
let ratio = vbat_end/trip_end
meas tran sense_end avg v(sense) from=40u to=50u
meas tran trip2_end avg v(trip2) from=40u to=50u
let ratio2 = sense_end/trip2_end
echo "note: TRIP $&trip_end V at VBAT $&vbat_end V, VBAT draws $&supply_ua uA"
echo "note: two-cell TRIP $&trip2_end V at SENSE $&sense_end V, SENSE draws $&pack_ua uA"

if (highest gt ceiling) or (lowest lt -0.3) or (abs(supply_ua) + abs(pack_ua) gt 1000)
  echo "note: a tap left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VBAT and SENSE drew over 1 mA, a false solution, so no figure"
else
  echo "tap_ratio = $&ratio"
  echo "tap_ratio_2cell = $&ratio2"
end
.endc
.end
