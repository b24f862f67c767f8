.include linear_stage.spice

.subckt hilotrack env out lx en wide trim2 trim1 trim0 vdd vss
XLIN env out fb gp gn dp dn active wide ib_ota ib_out vdd vss linear_stage
XREP dp dn out sense sref active ib_rep vdd vss replica_sense
XCMP sense sref trim2 trim1 trim0 cmp active ib_cmp vdd vss comparator
XDRV cmp en ready lx active ib_drv vdd vss switch_driver
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd vss bias

* WIRE LOADS BETWEEN BLOCKS
XCW1 gp vss cparasitic c=40f
XCW2 gn vss cparasitic c=40f
XCW3 sense vss cparasitic c=20f
XCW4 sref vss cparasitic c=20f
XCW5 cmp vss cparasitic c=30f
XCW6 active vss cparasitic c=100f
.ends hilotrack
