* block_divider: tap ratio VBAT / TRIP of ascul_divider alone, code 16, hysteresis section shorted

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

XDUT VBAT 0 TRIP HYST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider

.control
set num_threads=1
save v(vbat) v(trip) v(hyst) i(vbat)
tran 0.1u 50u 0 0.25u uic

* false solutions
let ceiling = vecmax(v(vbat)) + 0.3
let highest = vecmax(v(trip))
let lowest = vecmin(v(trip))
meas tran supply avg i(vbat) from=40u to=50u
let supply_ua = -supply*1e6

* settled ratio
meas tran vbat_end avg v(vbat) from=40u to=50u
meas tran trip_end avg v(trip) from=40u to=50u
let ratio = vbat_end/trip_end
echo "note: TRIP $&trip_end V at VBAT $&vbat_end V, string current $&supply_ua uA"

if (highest gt ceiling) or (lowest lt -0.3) or (abs(supply_ua) gt 1000)
  echo "note: TRIP left -0.3 V to $&ceiling V (from $&lowest to $&highest V) or VBAT drew over 1 mA, a false solution, so no figure"
else
  echo "tap_ratio = $&ratio"
end
.endc
.end
