* Memory array half: 8 of the 16 read columns, one per data bit

.subckt array_half RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 PRE_N VDD VDDP VSS

* columns
xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 PRE_N SO0 VDD VDDP VSS read_column
xcolumn1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL1 WBLB1 PRE_N SO1 VDD VDDP VSS read_column
xcolumn2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL2 WBLB2 PRE_N SO2 VDD VDDP VSS read_column
xcolumn3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL3 WBLB3 PRE_N SO3 VDD VDDP VSS read_column
xcolumn4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL4 WBLB4 PRE_N SO4 VDD VDDP VSS read_column
xcolumn5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL5 WBLB5 PRE_N SO5 VDD VDDP VSS read_column
xcolumn6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL6 WBLB6 PRE_N SO6 VDD VDDP VSS read_column
xcolumn7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL7 WBLB7 PRE_N SO7 VDD VDDP VSS read_column

* wordline wire loads, 32 um of row at 0.15 fF/um
cwire_rwl0 RWL0 VSS 4.8f
cwire_rwlb0 RWLB0 VSS 4.8f
cwire_wwl0 WWL0 VSS 4.8f
cwire_rwl1 RWL1 VSS 4.8f
cwire_rwlb1 RWLB1 VSS 4.8f
cwire_wwl1 WWL1 VSS 4.8f
cwire_rwl2 RWL2 VSS 4.8f
cwire_rwlb2 RWLB2 VSS 4.8f
cwire_wwl2 WWL2 VSS 4.8f
cwire_rwl3 RWL3 VSS 4.8f
cwire_rwlb3 RWLB3 VSS 4.8f
cwire_wwl3 WWL3 VSS 4.8f
cwire_rwl4 RWL4 VSS 4.8f
cwire_rwlb4 RWLB4 VSS 4.8f
cwire_wwl4 WWL4 VSS 4.8f
cwire_rwl5 RWL5 VSS 4.8f
cwire_rwlb5 RWLB5 VSS 4.8f
cwire_wwl5 WWL5 VSS 4.8f
cwire_rwl6 RWL6 VSS 4.8f
cwire_rwlb6 RWLB6 VSS 4.8f
cwire_wwl6 WWL6 VSS 4.8f
cwire_rwl7 RWL7 VSS 4.8f
cwire_rwlb7 RWLB7 VSS 4.8f
cwire_wwl7 WWL7 VSS 4.8f
cwire_rwl8 RWL8 VSS 4.8f
cwire_rwlb8 RWLB8 VSS 4.8f
cwire_wwl8 WWL8 VSS 4.8f
cwire_rwl9 RWL9 VSS 4.8f
cwire_rwlb9 RWLB9 VSS 4.8f
cwire_wwl9 WWL9 VSS 4.8f
cwire_rwl10 RWL10 VSS 4.8f
cwire_rwlb10 RWLB10 VSS 4.8f
cwire_wwl10 WWL10 VSS 4.8f
cwire_rwl11 RWL11 VSS 4.8f
cwire_rwlb11 RWLB11 VSS 4.8f
cwire_wwl11 WWL11 VSS 4.8f
cwire_rwl12 RWL12 VSS 4.8f
cwire_rwlb12 RWLB12 VSS 4.8f
cwire_wwl12 WWL12 VSS 4.8f
cwire_rwl13 RWL13 VSS 4.8f
cwire_rwlb13 RWLB13 VSS 4.8f
cwire_wwl13 WWL13 VSS 4.8f
cwire_rwl14 RWL14 VSS 4.8f
cwire_rwlb14 RWLB14 VSS 4.8f
cwire_wwl14 WWL14 VSS 4.8f
cwire_rwl15 RWL15 VSS 4.8f
cwire_rwlb15 RWLB15 VSS 4.8f
cwire_wwl15 WWL15 VSS 4.8f

.ends array_half
