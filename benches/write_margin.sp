* Write margin: wordline level at which the write driver flips the cell

vdd vdd 0 {vdd}

* write drivers enabled, one writing 0 and one writing 1
vwe we 0 {vdd}
vd0 d0 0 0
vd1 d1 0 {vdd}
xdriver0 d0 we wbl0 wblb0 vdd 0 write_driver
xdriver1 d1 we wbl1 wblb1 vdd 0 write_driver

* wordline swept slowly, so the flip point is quasi-static
vwwl wwl 0 PWL(0 0 5n 0 405n {vdd})

* read port idle: RWL low, RWLB high, RBL precharged
vrbl rbl 0 {vdd}
xcell0 wwl 0 vdd wbl0 wblb0 rbl vdd 0 bitcell
xcell1 wwl 0 vdd wbl1 wblb1 rbl vdd 0 bitcell

* each cell starts against the data written to it
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}

.save v(wwl) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)
.tran 0.1n 410n

* flip points; a cell that never flips leaves its measure failed and voids the run
.meas tran flip0_v FIND v(wwl) WHEN v(xcell0.q)=v(xcell0.qb) CROSS=1
.meas tran flip1_v FIND v(wwl) WHEN v(xcell1.q)=v(xcell1.qb) CROSS=1
.meas tran margin0_mv param='(vdd - flip0_v) * 1e3'
.meas tran margin1_mv param='(vdd - flip1_v) * 1e3'
.meas tran wl_margin_mv param='min(margin0_mv, margin1_mv)'

.end
