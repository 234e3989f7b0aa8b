* Read column: 16 bitcells, precharge and sense on one read bitline

.subckt read_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_N SO VDD VDDP VSS

* bitcells, read ports all in the same orientation
xcell0 WWL0 RWL0 RWLB0 WBL WBLB RBL VDD VSS bitcell
xcell1 WWL1 RWL1 RWLB1 WBL WBLB RBL VDD VSS bitcell
xcell2 WWL2 RWL2 RWLB2 WBL WBLB RBL VDD VSS bitcell
xcell3 WWL3 RWL3 RWLB3 WBL WBLB RBL VDD VSS bitcell
xcell4 WWL4 RWL4 RWLB4 WBL WBLB RBL VDD VSS bitcell
xcell5 WWL5 RWL5 RWLB5 WBL WBLB RBL VDD VSS bitcell
xcell6 WWL6 RWL6 RWLB6 WBL WBLB RBL VDD VSS bitcell
xcell7 WWL7 RWL7 RWLB7 WBL WBLB RBL VDD VSS bitcell
xcell8 WWL8 RWL8 RWLB8 WBL WBLB RBL VDD VSS bitcell
xcell9 WWL9 RWL9 RWLB9 WBL WBLB RBL VDD VSS bitcell
xcell10 WWL10 RWL10 RWLB10 WBL WBLB RBL VDD VSS bitcell
xcell11 WWL11 RWL11 RWLB11 WBL WBLB RBL VDD VSS bitcell
xcell12 WWL12 RWL12 RWLB12 WBL WBLB RBL VDD VSS bitcell
xcell13 WWL13 RWL13 RWLB13 WBL WBLB RBL VDD VSS bitcell
xcell14 WWL14 RWL14 RWLB14 WBL WBLB RBL VDD VSS bitcell
xcell15 WWL15 RWL15 RWLB15 WBL WBLB RBL VDD VSS bitcell

* precharge and sense
xprecharge PRE_N RBL VDDP precharge
xsense RBL SO VDDP VSS sense

.ends read_column
