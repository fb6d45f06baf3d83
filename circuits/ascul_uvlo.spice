* ascul_uvlo: under-voltage lockout for one Li-ion cell

* The pre-regulator loop closes here, where EA meets PG, so that a loop
* bench can break the same join on the schematic and on extracted cells.
* The divider's top is the cell, with its pre-divider shorted and the
* range switch off.
.subckt ascul_uvlo VBAT VSS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XCORE VBAT VSS OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PG PG VBAT VBAT VSS ascul_core
.ends ascul_uvlo
