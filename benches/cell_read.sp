* Bitcell read current and read-bitline leakage, RBL held at the supply

vdd vdd 0 {vdd}
vrwl rwl 0 {vdd}

* selected cell storing 1: read current
vrbl_read rbl_read 0 {vdd}
xread 0 rwl 0 vdd vdd rbl_read vdd 0 bitcell

* selected cell storing 0: M8 off, only M8's leakage and the charge of X
vrbl_off rbl_off 0 {vdd}
xoff 0 rwl 0 vdd vdd rbl_off vdd 0 bitcell

* unselected cells storing 1 and 0: RWLB holds X low, so both leak through M7 alike
vrbl_leak1 rbl_leak1 0 {vdd}
xleak1 0 0 vdd vdd vdd rbl_leak1 vdd 0 bitcell
vrbl_leak0 rbl_leak0 0 {vdd}
xleak0 0 0 vdd vdd vdd rbl_leak0 vdd 0 bitcell

.ic v(xread.q)={vdd} v(xread.qb)=0 v(xoff.q)=0 v(xoff.qb)={vdd}
.ic v(xleak1.q)={vdd} v(xleak1.qb)=0 v(xleak0.q)=0 v(xleak0.qb)={vdd}

.save i(vrbl_read) i(vrbl_off) i(vrbl_leak1) i(vrbl_leak0)
.tran 10p 3n

.meas tran i_read AVG i(vrbl_read) FROM=2n TO=3n
.meas tran i_off AVG i(vrbl_off) FROM=2n TO=3n
.meas tran i_leak1 AVG i(vrbl_leak1) FROM=2n TO=3n
.meas tran i_leak0 AVG i(vrbl_leak0) FROM=2n TO=3n
.meas tran read_current_ua param='-i_read * 1e6'
.meas tran off_current_pa param='-i_off * 1e12'
.meas tran leak_stored1_pa param='-i_leak1 * 1e12'
.meas tran leak_stored0_pa param='-i_leak0 * 1e12'

.end
