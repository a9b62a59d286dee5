.subckt replica_column RBL RWL TRIM0 TRIM1 TRIM2 WE RBLPREB TRIP VDD VSS

* 16 replica cells, all on the replica wordline so RWL carries the same gate load as a wordline
xrc0 RBL RWL VDD VSS replica_cell
xrc1 RBL RWL VDD VSS replica_cell
xrc2 RBL RWL VDD VSS replica_cell
xrc3 RBL RWL VDD VSS replica_cell
xrc4 RBL RWL VDD VSS replica_cell
xrc5 RBL RWL VDD VSS replica_cell
xrc6 RBL RWL VDD VSS replica_cell
xrc7 RBL RWL VDD VSS replica_cell
xrc8 RBL RWL VDD VSS replica_cell
xrc9 RBL RWL VDD VSS replica_cell
xrc10 RBL RWL VDD VSS replica_cell
xrc11 RBL RWL VDD VSS replica_cell
xrc12 RBL RWL VDD VSS replica_cell
xrc13 RBL RWL VDD VSS replica_cell
xrc14 RBL RWL VDD VSS replica_cell
xrc15 RBL RWL VDD VSS replica_cell

* trim units, binary weighted by repeated instances
xt0 RBL TRIM0 WE VDD VSS trim_load
xt1a RBL TRIM1 WE VDD VSS trim_load
xt1b RBL TRIM1 WE VDD VSS trim_load
xt2a RBL TRIM2 WE VDD VSS trim_load
xt2b RBL TRIM2 WE VDD VSS trim_load
xt2c RBL TRIM2 WE VDD VSS trim_load
xt2d RBL TRIM2 WE VDD VSS trim_load

* write bank, joined by the registered write enable alone
xwb RBL WE VDD VSS write_bank

* precharge, and a nand2 with tied inputs as the trip inverter, whose high threshold shortens the replica swing
xpre RBL RBLPREB VDD replica_precharge
xtrip RBL RBL TRIP VDD VSS nand2

.ends replica_column
