* Core: 16 read columns, a row slice beside each row and an I/O slice under each column

.subckt core read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n
+ clamp_n CLAMP PRE_N DCLK WE SCK
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDP VSS

* Row slices. Each takes read_low, write_low and low of row mod 4 and high of
* row div 4 from the bus.
xrow0 RWL0 RWLB0 WWL0 read_low0_n write_low0_n low0_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow1 RWL1 RWLB1 WWL1 read_low1_n write_low1_n low1_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow2 RWL2 RWLB2 WWL2 read_low2_n write_low2_n low2_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow3 RWL3 RWLB3 WWL3 read_low3_n write_low3_n low3_n high0_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow4 RWL4 RWLB4 WWL4 read_low0_n write_low0_n low0_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow5 RWL5 RWLB5 WWL5 read_low1_n write_low1_n low1_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow6 RWL6 RWLB6 WWL6 read_low2_n write_low2_n low2_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow7 RWL7 RWLB7 WWL7 read_low3_n write_low3_n low3_n high1_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow8 RWL8 RWLB8 WWL8 read_low0_n write_low0_n low0_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow9 RWL9 RWLB9 WWL9 read_low1_n write_low1_n low1_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow10 RWL10 RWLB10 WWL10 read_low2_n write_low2_n low2_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow11 RWL11 RWLB11 WWL11 read_low3_n write_low3_n low3_n high2_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow12 RWL12 RWLB12 WWL12 read_low0_n write_low0_n low0_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow13 RWL13 RWLB13 WWL13 read_low1_n write_low1_n low1_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow14 RWL14 RWLB14 WWL14 read_low2_n write_low2_n low2_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice
xrow15 RWL15 RWLB15 WWL15 read_low3_n write_low3_n low3_n high3_n
+ read_low0_n read_low1_n read_low2_n read_low3_n write_low0_n write_low1_n write_low2_n write_low3_n low0_n low1_n low2_n low3_n high0_n high1_n high2_n high3_n clamp_n CLAMP VDDP VSS row_slice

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
xcolumn8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL8 WBLB8 PRE_N SO8 VDD VDDP VSS read_column
xcolumn9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL9 WBLB9 PRE_N SO9 VDD VDDP VSS read_column
xcolumn10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL10 WBLB10 PRE_N SO10 VDD VDDP VSS read_column
xcolumn11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL11 WBLB11 PRE_N SO11 VDD VDDP VSS read_column
xcolumn12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL12 WBLB12 PRE_N SO12 VDD VDDP VSS read_column
xcolumn13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL13 WBLB13 PRE_N SO13 VDD VDDP VSS read_column
xcolumn14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL14 WBLB14 PRE_N SO14 VDD VDDP VSS read_column
xcolumn15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL15 WBLB15 PRE_N SO15 VDD VDDP VSS read_column

* I/O slices
xio0 D0 Q0 WBL0 WBLB0 SO0 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio1 D1 Q1 WBL1 WBLB1 SO1 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio2 D2 Q2 WBL2 WBLB2 SO2 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio3 D3 Q3 WBL3 WBLB3 SO3 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio4 D4 Q4 WBL4 WBLB4 SO4 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio5 D5 Q5 WBL5 WBLB5 SO5 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio6 D6 Q6 WBL6 WBLB6 SO6 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio7 D7 Q7 WBL7 WBLB7 SO7 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio8 D8 Q8 WBL8 WBLB8 SO8 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio9 D9 Q9 WBL9 WBLB9 SO9 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio10 D10 Q10 WBL10 WBLB10 SO10 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio11 D11 Q11 WBL11 WBLB11 SO11 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio12 D12 Q12 WBL12 WBLB12 SO12 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio13 D13 Q13 WBL13 WBLB13 SO13 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio14 D14 Q14 WBL14 WBLB14 SO14 DCLK WE SCK CLAMP VDD VDDP VSS io_slice
xio15 D15 Q15 WBL15 WBLB15 SO15 DCLK WE SCK CLAMP VDD VDDP VSS io_slice

.ends core
