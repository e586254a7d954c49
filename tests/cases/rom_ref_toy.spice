* Toy rom8x8_ones of ideal sources
* Source c pushes {ref<c>} into BL<c>, and tile <row><c> draws {tile<row><c>} out of it while WL<row> is at
* {vdd}. The deck sets every parameter.
.subckt rom8x8_ones VDD VSS IREF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
* Load of the bench's Iref
Riref IREF VSS 1meg
* Bit-line sources
Isource0 VDD BL0 {ref0}
Isource1 VDD BL1 {ref1}
Isource2 VDD BL2 {ref2}
Isource3 VDD BL3 {ref3}
Isource4 VDD BL4 {ref4}
Isource5 VDD BL5 {ref5}
Isource6 VDD BL6 {ref6}
Isource7 VDD BL7 {ref7}
* Tiles
Gtile00 BL0 VSS WL0 VSS {tile00 / vdd}
Gtile01 BL1 VSS WL0 VSS {tile01 / vdd}
Gtile02 BL2 VSS WL0 VSS {tile02 / vdd}
Gtile03 BL3 VSS WL0 VSS {tile03 / vdd}
Gtile04 BL4 VSS WL0 VSS {tile04 / vdd}
Gtile05 BL5 VSS WL0 VSS {tile05 / vdd}
Gtile06 BL6 VSS WL0 VSS {tile06 / vdd}
Gtile07 BL7 VSS WL0 VSS {tile07 / vdd}
Gtile10 BL0 VSS WL1 VSS {tile10 / vdd}
Gtile11 BL1 VSS WL1 VSS {tile11 / vdd}
Gtile12 BL2 VSS WL1 VSS {tile12 / vdd}
Gtile13 BL3 VSS WL1 VSS {tile13 / vdd}
Gtile14 BL4 VSS WL1 VSS {tile14 / vdd}
Gtile15 BL5 VSS WL1 VSS {tile15 / vdd}
Gtile16 BL6 VSS WL1 VSS {tile16 / vdd}
Gtile17 BL7 VSS WL1 VSS {tile17 / vdd}
Gtile20 BL0 VSS WL2 VSS {tile20 / vdd}
Gtile21 BL1 VSS WL2 VSS {tile21 / vdd}
Gtile22 BL2 VSS WL2 VSS {tile22 / vdd}
Gtile23 BL3 VSS WL2 VSS {tile23 / vdd}
Gtile24 BL4 VSS WL2 VSS {tile24 / vdd}
Gtile25 BL5 VSS WL2 VSS {tile25 / vdd}
Gtile26 BL6 VSS WL2 VSS {tile26 / vdd}
Gtile27 BL7 VSS WL2 VSS {tile27 / vdd}
Gtile30 BL0 VSS WL3 VSS {tile30 / vdd}
Gtile31 BL1 VSS WL3 VSS {tile31 / vdd}
Gtile32 BL2 VSS WL3 VSS {tile32 / vdd}
Gtile33 BL3 VSS WL3 VSS {tile33 / vdd}
Gtile34 BL4 VSS WL3 VSS {tile34 / vdd}
Gtile35 BL5 VSS WL3 VSS {tile35 / vdd}
Gtile36 BL6 VSS WL3 VSS {tile36 / vdd}
Gtile37 BL7 VSS WL3 VSS {tile37 / vdd}
Gtile40 BL0 VSS WL4 VSS {tile40 / vdd}
Gtile41 BL1 VSS WL4 VSS {tile41 / vdd}
Gtile42 BL2 VSS WL4 VSS {tile42 / vdd}
Gtile43 BL3 VSS WL4 VSS {tile43 / vdd}
Gtile44 BL4 VSS WL4 VSS {tile44 / vdd}
Gtile45 BL5 VSS WL4 VSS {tile45 / vdd}
Gtile46 BL6 VSS WL4 VSS {tile46 / vdd}
Gtile47 BL7 VSS WL4 VSS {tile47 / vdd}
Gtile50 BL0 VSS WL5 VSS {tile50 / vdd}
Gtile51 BL1 VSS WL5 VSS {tile51 / vdd}
Gtile52 BL2 VSS WL5 VSS {tile52 / vdd}
Gtile53 BL3 VSS WL5 VSS {tile53 / vdd}
Gtile54 BL4 VSS WL5 VSS {tile54 / vdd}
Gtile55 BL5 VSS WL5 VSS {tile55 / vdd}
Gtile56 BL6 VSS WL5 VSS {tile56 / vdd}
Gtile57 BL7 VSS WL5 VSS {tile57 / vdd}
Gtile60 BL0 VSS WL6 VSS {tile60 / vdd}
Gtile61 BL1 VSS WL6 VSS {tile61 / vdd}
Gtile62 BL2 VSS WL6 VSS {tile62 / vdd}
Gtile63 BL3 VSS WL6 VSS {tile63 / vdd}
Gtile64 BL4 VSS WL6 VSS {tile64 / vdd}
Gtile65 BL5 VSS WL6 VSS {tile65 / vdd}
Gtile66 BL6 VSS WL6 VSS {tile66 / vdd}
Gtile67 BL7 VSS WL6 VSS {tile67 / vdd}
Gtile70 BL0 VSS WL7 VSS {tile70 / vdd}
Gtile71 BL1 VSS WL7 VSS {tile71 / vdd}
Gtile72 BL2 VSS WL7 VSS {tile72 / vdd}
Gtile73 BL3 VSS WL7 VSS {tile73 / vdd}
Gtile74 BL4 VSS WL7 VSS {tile74 / vdd}
Gtile75 BL5 VSS WL7 VSS {tile75 / vdd}
Gtile76 BL6 VSS WL7 VSS {tile76 / vdd}
Gtile77 BL7 VSS WL7 VSS {tile77 / vdd}
.ends
