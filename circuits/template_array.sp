* template array
.subckt template_array G1 G2 G3 G4 G5 G6 G7 G8 CASN COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 COL16 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BL16 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 BLB16 VDD VSS

* place the channel 1 row
xcell1_1 COL1 G1 CASN WL1 BL1 BLB1 VDD VSS template_cell
xcell1_2 COL2 G1 CASN WL1 BL2 BLB2 VDD VSS template_cell
xcell1_3 COL3 G1 CASN WL1 BL3 BLB3 VDD VSS template_cell
xcell1_4 COL4 G1 CASN WL1 BL4 BLB4 VDD VSS template_cell
xcell1_5 COL5 G1 CASN WL1 BL5 BLB5 VDD VSS template_cell
xcell1_6 COL6 G1 CASN WL1 BL6 BLB6 VDD VSS template_cell
xcell1_7 COL7 G1 CASN WL1 BL7 BLB7 VDD VSS template_cell
xcell1_8 COL8 G1 CASN WL1 BL8 BLB8 VDD VSS template_cell
xcell1_9 COL9 G1 CASN WL1 BL9 BLB9 VDD VSS template_cell
xcell1_10 COL10 G1 CASN WL1 BL10 BLB10 VDD VSS template_cell
xcell1_11 COL11 G1 CASN WL1 BL11 BLB11 VDD VSS template_cell
xcell1_12 COL12 G1 CASN WL1 BL12 BLB12 VDD VSS template_cell
xcell1_13 COL13 G1 CASN WL1 BL13 BLB13 VDD VSS template_cell
xcell1_14 COL14 G1 CASN WL1 BL14 BLB14 VDD VSS template_cell
xcell1_15 COL15 G1 CASN WL1 BL15 BLB15 VDD VSS template_cell
xcell1_16 COL16 G1 CASN WL1 BL16 BLB16 VDD VSS template_cell

* place the channel 2 row
xcell2_1 COL1 G2 CASN WL2 BL1 BLB1 VDD VSS template_cell
xcell2_2 COL2 G2 CASN WL2 BL2 BLB2 VDD VSS template_cell
xcell2_3 COL3 G2 CASN WL2 BL3 BLB3 VDD VSS template_cell
xcell2_4 COL4 G2 CASN WL2 BL4 BLB4 VDD VSS template_cell
xcell2_5 COL5 G2 CASN WL2 BL5 BLB5 VDD VSS template_cell
xcell2_6 COL6 G2 CASN WL2 BL6 BLB6 VDD VSS template_cell
xcell2_7 COL7 G2 CASN WL2 BL7 BLB7 VDD VSS template_cell
xcell2_8 COL8 G2 CASN WL2 BL8 BLB8 VDD VSS template_cell
xcell2_9 COL9 G2 CASN WL2 BL9 BLB9 VDD VSS template_cell
xcell2_10 COL10 G2 CASN WL2 BL10 BLB10 VDD VSS template_cell
xcell2_11 COL11 G2 CASN WL2 BL11 BLB11 VDD VSS template_cell
xcell2_12 COL12 G2 CASN WL2 BL12 BLB12 VDD VSS template_cell
xcell2_13 COL13 G2 CASN WL2 BL13 BLB13 VDD VSS template_cell
xcell2_14 COL14 G2 CASN WL2 BL14 BLB14 VDD VSS template_cell
xcell2_15 COL15 G2 CASN WL2 BL15 BLB15 VDD VSS template_cell
xcell2_16 COL16 G2 CASN WL2 BL16 BLB16 VDD VSS template_cell

* place the channel 3 row
xcell3_1 COL1 G3 CASN WL3 BL1 BLB1 VDD VSS template_cell
xcell3_2 COL2 G3 CASN WL3 BL2 BLB2 VDD VSS template_cell
xcell3_3 COL3 G3 CASN WL3 BL3 BLB3 VDD VSS template_cell
xcell3_4 COL4 G3 CASN WL3 BL4 BLB4 VDD VSS template_cell
xcell3_5 COL5 G3 CASN WL3 BL5 BLB5 VDD VSS template_cell
xcell3_6 COL6 G3 CASN WL3 BL6 BLB6 VDD VSS template_cell
xcell3_7 COL7 G3 CASN WL3 BL7 BLB7 VDD VSS template_cell
xcell3_8 COL8 G3 CASN WL3 BL8 BLB8 VDD VSS template_cell
xcell3_9 COL9 G3 CASN WL3 BL9 BLB9 VDD VSS template_cell
xcell3_10 COL10 G3 CASN WL3 BL10 BLB10 VDD VSS template_cell
xcell3_11 COL11 G3 CASN WL3 BL11 BLB11 VDD VSS template_cell
xcell3_12 COL12 G3 CASN WL3 BL12 BLB12 VDD VSS template_cell
xcell3_13 COL13 G3 CASN WL3 BL13 BLB13 VDD VSS template_cell
xcell3_14 COL14 G3 CASN WL3 BL14 BLB14 VDD VSS template_cell
xcell3_15 COL15 G3 CASN WL3 BL15 BLB15 VDD VSS template_cell
xcell3_16 COL16 G3 CASN WL3 BL16 BLB16 VDD VSS template_cell

* place the channel 4 row
xcell4_1 COL1 G4 CASN WL4 BL1 BLB1 VDD VSS template_cell
xcell4_2 COL2 G4 CASN WL4 BL2 BLB2 VDD VSS template_cell
xcell4_3 COL3 G4 CASN WL4 BL3 BLB3 VDD VSS template_cell
xcell4_4 COL4 G4 CASN WL4 BL4 BLB4 VDD VSS template_cell
xcell4_5 COL5 G4 CASN WL4 BL5 BLB5 VDD VSS template_cell
xcell4_6 COL6 G4 CASN WL4 BL6 BLB6 VDD VSS template_cell
xcell4_7 COL7 G4 CASN WL4 BL7 BLB7 VDD VSS template_cell
xcell4_8 COL8 G4 CASN WL4 BL8 BLB8 VDD VSS template_cell
xcell4_9 COL9 G4 CASN WL4 BL9 BLB9 VDD VSS template_cell
xcell4_10 COL10 G4 CASN WL4 BL10 BLB10 VDD VSS template_cell
xcell4_11 COL11 G4 CASN WL4 BL11 BLB11 VDD VSS template_cell
xcell4_12 COL12 G4 CASN WL4 BL12 BLB12 VDD VSS template_cell
xcell4_13 COL13 G4 CASN WL4 BL13 BLB13 VDD VSS template_cell
xcell4_14 COL14 G4 CASN WL4 BL14 BLB14 VDD VSS template_cell
xcell4_15 COL15 G4 CASN WL4 BL15 BLB15 VDD VSS template_cell
xcell4_16 COL16 G4 CASN WL4 BL16 BLB16 VDD VSS template_cell

* place the channel 5 row
xcell5_1 COL1 G5 CASN WL5 BL1 BLB1 VDD VSS template_cell
xcell5_2 COL2 G5 CASN WL5 BL2 BLB2 VDD VSS template_cell
xcell5_3 COL3 G5 CASN WL5 BL3 BLB3 VDD VSS template_cell
xcell5_4 COL4 G5 CASN WL5 BL4 BLB4 VDD VSS template_cell
xcell5_5 COL5 G5 CASN WL5 BL5 BLB5 VDD VSS template_cell
xcell5_6 COL6 G5 CASN WL5 BL6 BLB6 VDD VSS template_cell
xcell5_7 COL7 G5 CASN WL5 BL7 BLB7 VDD VSS template_cell
xcell5_8 COL8 G5 CASN WL5 BL8 BLB8 VDD VSS template_cell
xcell5_9 COL9 G5 CASN WL5 BL9 BLB9 VDD VSS template_cell
xcell5_10 COL10 G5 CASN WL5 BL10 BLB10 VDD VSS template_cell
xcell5_11 COL11 G5 CASN WL5 BL11 BLB11 VDD VSS template_cell
xcell5_12 COL12 G5 CASN WL5 BL12 BLB12 VDD VSS template_cell
xcell5_13 COL13 G5 CASN WL5 BL13 BLB13 VDD VSS template_cell
xcell5_14 COL14 G5 CASN WL5 BL14 BLB14 VDD VSS template_cell
xcell5_15 COL15 G5 CASN WL5 BL15 BLB15 VDD VSS template_cell
xcell5_16 COL16 G5 CASN WL5 BL16 BLB16 VDD VSS template_cell

* place the channel 6 row
xcell6_1 COL1 G6 CASN WL6 BL1 BLB1 VDD VSS template_cell
xcell6_2 COL2 G6 CASN WL6 BL2 BLB2 VDD VSS template_cell
xcell6_3 COL3 G6 CASN WL6 BL3 BLB3 VDD VSS template_cell
xcell6_4 COL4 G6 CASN WL6 BL4 BLB4 VDD VSS template_cell
xcell6_5 COL5 G6 CASN WL6 BL5 BLB5 VDD VSS template_cell
xcell6_6 COL6 G6 CASN WL6 BL6 BLB6 VDD VSS template_cell
xcell6_7 COL7 G6 CASN WL6 BL7 BLB7 VDD VSS template_cell
xcell6_8 COL8 G6 CASN WL6 BL8 BLB8 VDD VSS template_cell
xcell6_9 COL9 G6 CASN WL6 BL9 BLB9 VDD VSS template_cell
xcell6_10 COL10 G6 CASN WL6 BL10 BLB10 VDD VSS template_cell
xcell6_11 COL11 G6 CASN WL6 BL11 BLB11 VDD VSS template_cell
xcell6_12 COL12 G6 CASN WL6 BL12 BLB12 VDD VSS template_cell
xcell6_13 COL13 G6 CASN WL6 BL13 BLB13 VDD VSS template_cell
xcell6_14 COL14 G6 CASN WL6 BL14 BLB14 VDD VSS template_cell
xcell6_15 COL15 G6 CASN WL6 BL15 BLB15 VDD VSS template_cell
xcell6_16 COL16 G6 CASN WL6 BL16 BLB16 VDD VSS template_cell

* place the channel 7 row
xcell7_1 COL1 G7 CASN WL7 BL1 BLB1 VDD VSS template_cell
xcell7_2 COL2 G7 CASN WL7 BL2 BLB2 VDD VSS template_cell
xcell7_3 COL3 G7 CASN WL7 BL3 BLB3 VDD VSS template_cell
xcell7_4 COL4 G7 CASN WL7 BL4 BLB4 VDD VSS template_cell
xcell7_5 COL5 G7 CASN WL7 BL5 BLB5 VDD VSS template_cell
xcell7_6 COL6 G7 CASN WL7 BL6 BLB6 VDD VSS template_cell
xcell7_7 COL7 G7 CASN WL7 BL7 BLB7 VDD VSS template_cell
xcell7_8 COL8 G7 CASN WL7 BL8 BLB8 VDD VSS template_cell
xcell7_9 COL9 G7 CASN WL7 BL9 BLB9 VDD VSS template_cell
xcell7_10 COL10 G7 CASN WL7 BL10 BLB10 VDD VSS template_cell
xcell7_11 COL11 G7 CASN WL7 BL11 BLB11 VDD VSS template_cell
xcell7_12 COL12 G7 CASN WL7 BL12 BLB12 VDD VSS template_cell
xcell7_13 COL13 G7 CASN WL7 BL13 BLB13 VDD VSS template_cell
xcell7_14 COL14 G7 CASN WL7 BL14 BLB14 VDD VSS template_cell
xcell7_15 COL15 G7 CASN WL7 BL15 BLB15 VDD VSS template_cell
xcell7_16 COL16 G7 CASN WL7 BL16 BLB16 VDD VSS template_cell

* place the channel 8 row
xcell8_1 COL1 G8 CASN WL8 BL1 BLB1 VDD VSS template_cell
xcell8_2 COL2 G8 CASN WL8 BL2 BLB2 VDD VSS template_cell
xcell8_3 COL3 G8 CASN WL8 BL3 BLB3 VDD VSS template_cell
xcell8_4 COL4 G8 CASN WL8 BL4 BLB4 VDD VSS template_cell
xcell8_5 COL5 G8 CASN WL8 BL5 BLB5 VDD VSS template_cell
xcell8_6 COL6 G8 CASN WL8 BL6 BLB6 VDD VSS template_cell
xcell8_7 COL7 G8 CASN WL8 BL7 BLB7 VDD VSS template_cell
xcell8_8 COL8 G8 CASN WL8 BL8 BLB8 VDD VSS template_cell
xcell8_9 COL9 G8 CASN WL8 BL9 BLB9 VDD VSS template_cell
xcell8_10 COL10 G8 CASN WL8 BL10 BLB10 VDD VSS template_cell
xcell8_11 COL11 G8 CASN WL8 BL11 BLB11 VDD VSS template_cell
xcell8_12 COL12 G8 CASN WL8 BL12 BLB12 VDD VSS template_cell
xcell8_13 COL13 G8 CASN WL8 BL13 BLB13 VDD VSS template_cell
xcell8_14 COL14 G8 CASN WL8 BL14 BLB14 VDD VSS template_cell
xcell8_15 COL15 G8 CASN WL8 BL15 BLB15 VDD VSS template_cell
xcell8_16 COL16 G8 CASN WL8 BL16 BLB16 VDD VSS template_cell

* add the estimated wire loads
* Cells are about 10 um by 15 um, with 0.2 fF/um of metal.
*   G      40 fF   160 um row and the run to its mirror
*   WL     50 fF   160 um row and the run from its pin
*   BL     45 fF   120 um column and the run from its pin, each line of the pair
*   COL    25 fF   120 um column, without the route to its conveyor
*   CASN  280 fF   grid over all rows
xwireg1 G1 VSS cparasitic c=40f
xwireg2 G2 VSS cparasitic c=40f
xwireg3 G3 VSS cparasitic c=40f
xwireg4 G4 VSS cparasitic c=40f
xwireg5 G5 VSS cparasitic c=40f
xwireg6 G6 VSS cparasitic c=40f
xwireg7 G7 VSS cparasitic c=40f
xwireg8 G8 VSS cparasitic c=40f
xwirewl1 WL1 VSS cparasitic c=50f
xwirewl2 WL2 VSS cparasitic c=50f
xwirewl3 WL3 VSS cparasitic c=50f
xwirewl4 WL4 VSS cparasitic c=50f
xwirewl5 WL5 VSS cparasitic c=50f
xwirewl6 WL6 VSS cparasitic c=50f
xwirewl7 WL7 VSS cparasitic c=50f
xwirewl8 WL8 VSS cparasitic c=50f
xwirecol1 COL1 VSS cparasitic c=25f
xwirecol2 COL2 VSS cparasitic c=25f
xwirecol3 COL3 VSS cparasitic c=25f
xwirecol4 COL4 VSS cparasitic c=25f
xwirecol5 COL5 VSS cparasitic c=25f
xwirecol6 COL6 VSS cparasitic c=25f
xwirecol7 COL7 VSS cparasitic c=25f
xwirecol8 COL8 VSS cparasitic c=25f
xwirecol9 COL9 VSS cparasitic c=25f
xwirecol10 COL10 VSS cparasitic c=25f
xwirecol11 COL11 VSS cparasitic c=25f
xwirecol12 COL12 VSS cparasitic c=25f
xwirecol13 COL13 VSS cparasitic c=25f
xwirecol14 COL14 VSS cparasitic c=25f
xwirecol15 COL15 VSS cparasitic c=25f
xwirecol16 COL16 VSS cparasitic c=25f
xwirebl1 BL1 VSS cparasitic c=45f
xwireblb1 BLB1 VSS cparasitic c=45f
xwirebl2 BL2 VSS cparasitic c=45f
xwireblb2 BLB2 VSS cparasitic c=45f
xwirebl3 BL3 VSS cparasitic c=45f
xwireblb3 BLB3 VSS cparasitic c=45f
xwirebl4 BL4 VSS cparasitic c=45f
xwireblb4 BLB4 VSS cparasitic c=45f
xwirebl5 BL5 VSS cparasitic c=45f
xwireblb5 BLB5 VSS cparasitic c=45f
xwirebl6 BL6 VSS cparasitic c=45f
xwireblb6 BLB6 VSS cparasitic c=45f
xwirebl7 BL7 VSS cparasitic c=45f
xwireblb7 BLB7 VSS cparasitic c=45f
xwirebl8 BL8 VSS cparasitic c=45f
xwireblb8 BLB8 VSS cparasitic c=45f
xwirebl9 BL9 VSS cparasitic c=45f
xwireblb9 BLB9 VSS cparasitic c=45f
xwirebl10 BL10 VSS cparasitic c=45f
xwireblb10 BLB10 VSS cparasitic c=45f
xwirebl11 BL11 VSS cparasitic c=45f
xwireblb11 BLB11 VSS cparasitic c=45f
xwirebl12 BL12 VSS cparasitic c=45f
xwireblb12 BLB12 VSS cparasitic c=45f
xwirebl13 BL13 VSS cparasitic c=45f
xwireblb13 BLB13 VSS cparasitic c=45f
xwirebl14 BL14 VSS cparasitic c=45f
xwireblb14 BLB14 VSS cparasitic c=45f
xwirebl15 BL15 VSS cparasitic c=45f
xwireblb15 BLB15 VSS cparasitic c=45f
xwirebl16 BL16 VSS cparasitic c=45f
xwireblb16 BLB16 VSS cparasitic c=45f
xwirecasn CASN VSS cparasitic c=280f
.ends template_array
