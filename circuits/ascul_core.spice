* ascul_core: the UVLO with the pre-regulator loop open between EA and PG

.subckt ascul_core VBAT VSS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EA PG SENSE TOP RANGE
XSTART VBAT VSS VREG NBIAS PBIAS EA ascul_startup
XBIAS  VREG VSS NBIAS PBIAS ascul_bias
XPRE   VBAT VSS VREG EA PG NBIAS ascul_prereg
XDIV   SENSE TOP VSS TRIP HYST RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ascul_divider
XBGOOD VREG VSS PBIAS BG BGOK BGB ascul_bgood
XTRIP  VBAT VREG VSS TRIP HYST OUT NBIAS PBIAS BGOK BGB ascul_trip
.ends ascul_core
