* Row slice: one row's select gates, word-line drivers and clamps, at the 3.76 um row pitch

* The 16 predecode lines, clamp_n, CLAMP, VDDP and VSS run through every slice
* as the row bus. A slice takes its four predecode inputs from taps placed by
* the core, so the body of every row is the same.
.subckt row_slice RWL RWLB WWL read_low_n write_low_n low_n high_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n
+ low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS

* Read word line. The pre-driver's NMOS is 0.84 (two fingers): rwl_n carries
* the word-line driver, the RWLB gate and about 3 fF of drawn wire, and with
* the inv_1's 0.42 the word line rose 0.25 ns later at ss_cold.
xread_select read_low_n high_n read_select VDDP VSS nor2
xrwl_pre read_select rwl_n VDDP VSS wl_predriver
xrwl_driver rwl_n RWL VDDP VSS wl_driver

* RWLB is low while the row is addressed, while RWL is high (rwl_n) and while
* CLAMP is high. The address is taken unclocked, so RWLB of the next row falls
* in the low phase, long before RWL rises, and rises only after the input
* latches reopen. With the clocked select instead, RWLB and RWL sit the same
* number of stages behind one edge, and a stored 0 loses RBL charge through
* M7 and M9.
xrwlb_gate low_n high_n rwl_n clamp_n rwlb_off VDDP VSS oai211
xrwlb_driver rwlb_off RWLB VDDP VSS wl_driver

* write word line
xwrite_select write_low_n high_n write_select VDDP VSS nor2
xwwl_pre write_select wwl_n VDDP VSS inv_1
xwwl_driver wwl_n WWL VDDP VSS wl_driver

* always-on clamps at the array's edge
xclamp_rwl RWL CLAMP VSS wl_clamp
xclamp_rwlb RWLB CLAMP VSS wl_clamp
xclamp_wwl WWL CLAMP VSS wl_clamp

.ends row_slice
