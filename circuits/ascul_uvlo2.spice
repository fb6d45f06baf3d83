* ascul_uvlo2: under-voltage lockout for a pack of two Li-ion cells in series

* Every device runs from VBAT, the tap between the cells. The pack top
* reaches the divider only, through the pre-divider from SENSE to TOP, and
* RANGE on the tap shorts the range section of the hysteresis.
.subckt ascul_uvlo2 VBAT SENSE VSS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XCORE VBAT VSS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PG PG SENSE TOP VBAT ascul_core
.ends ascul_uvlo2
