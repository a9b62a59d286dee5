.subckt row_decoder A0 A0N A1 A1N A2 A2N A3 A3N WLEN RWLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* predecoders, bits 1:0 and 3:2
xnpa0 A1N A0N PAN0 VDD VSS nand2
xipa0 PAN0 PA0 VDD VSS wl_driver
xnpa1 A1N A0 PAN1 VDD VSS nand2
xipa1 PAN1 PA1 VDD VSS wl_driver
xnpa2 A1 A0N PAN2 VDD VSS nand2
xipa2 PAN2 PA2 VDD VSS wl_driver
xnpa3 A1 A0 PAN3 VDD VSS nand2
xipa3 PAN3 PA3 VDD VSS wl_driver
xnpb0 A3N A2N PBN0 VDD VSS nand2
xipb0 PBN0 PB0 VDD VSS wl_driver
xnpb1 A3N A2 PBN1 VDD VSS nand2
xipb1 PBN1 PB1 VDD VSS wl_driver
xnpb2 A3 A2N PBN2 VDD VSS nand2
xipb2 PBN2 PB2 VDD VSS wl_driver
xnpb3 A3 A2 PBN3 VDD VSS nand2
xipb3 PBN3 PB3 VDD VSS wl_driver

* predecoded lines across the 16 rows
cpa0 PA0 VSS 8f
cpa1 PA1 VSS 8f
cpa2 PA2 VSS 8f
cpa3 PA3 VSS 8f
cpb0 PB0 VSS 8f
cpb1 PB1 VSS 8f
cpb2 PB2 VSS 8f
cpb3 PB3 VSS 8f

* rows
xrow0 PA0 PB0 WLEN WLN0 VDD VSS nand3
xwl0 WLN0 WL0 VDD VSS wl_driver
xrow1 PA1 PB0 WLEN WLN1 VDD VSS nand3
xwl1 WLN1 WL1 VDD VSS wl_driver
xrow2 PA2 PB0 WLEN WLN2 VDD VSS nand3
xwl2 WLN2 WL2 VDD VSS wl_driver
xrow3 PA3 PB0 WLEN WLN3 VDD VSS nand3
xwl3 WLN3 WL3 VDD VSS wl_driver
xrow4 PA0 PB1 WLEN WLN4 VDD VSS nand3
xwl4 WLN4 WL4 VDD VSS wl_driver
xrow5 PA1 PB1 WLEN WLN5 VDD VSS nand3
xwl5 WLN5 WL5 VDD VSS wl_driver
xrow6 PA2 PB1 WLEN WLN6 VDD VSS nand3
xwl6 WLN6 WL6 VDD VSS wl_driver
xrow7 PA3 PB1 WLEN WLN7 VDD VSS nand3
xwl7 WLN7 WL7 VDD VSS wl_driver
xrow8 PA0 PB2 WLEN WLN8 VDD VSS nand3
xwl8 WLN8 WL8 VDD VSS wl_driver
xrow9 PA1 PB2 WLEN WLN9 VDD VSS nand3
xwl9 WLN9 WL9 VDD VSS wl_driver
xrow10 PA2 PB2 WLEN WLN10 VDD VSS nand3
xwl10 WLN10 WL10 VDD VSS wl_driver
xrow11 PA3 PB2 WLEN WLN11 VDD VSS nand3
xwl11 WLN11 WL11 VDD VSS wl_driver
xrow12 PA0 PB3 WLEN WLN12 VDD VSS nand3
xwl12 WLN12 WL12 VDD VSS wl_driver
xrow13 PA1 PB3 WLEN WLN13 VDD VSS nand3
xwl13 WLN13 WL13 VDD VSS wl_driver
xrow14 PA2 PB3 WLEN WLN14 VDD VSS nand3
xwl14 WLN14 WL14 VDD VSS wl_driver
xrow15 PA3 PB3 WLEN WLN15 VDD VSS nand3
xwl15 WLN15 WL15 VDD VSS wl_driver

* replica row, the same gates with the address held true
xrowr VDD VDD RWLEN RWLN VDD VSS nand3
xwlr RWLN RWL VDD VSS wl_driver
* 15 more nand3 inputs, so RWLEN carries the load that WLEN does, held off like unselected rows
xrowd0 VSS VDD RWLEN RDUM0 VDD VSS nand3
xrowd1 VSS VDD RWLEN RDUM1 VDD VSS nand3
xrowd2 VSS VDD RWLEN RDUM2 VDD VSS nand3
xrowd3 VSS VDD RWLEN RDUM3 VDD VSS nand3
xrowd4 VSS VDD RWLEN RDUM4 VDD VSS nand3
xrowd5 VSS VDD RWLEN RDUM5 VDD VSS nand3
xrowd6 VSS VDD RWLEN RDUM6 VDD VSS nand3
xrowd7 VSS VDD RWLEN RDUM7 VDD VSS nand3
xrowd8 VSS VDD RWLEN RDUM8 VDD VSS nand3
xrowd9 VSS VDD RWLEN RDUM9 VDD VSS nand3
xrowd10 VSS VDD RWLEN RDUM10 VDD VSS nand3
xrowd11 VSS VDD RWLEN RDUM11 VDD VSS nand3
xrowd12 VSS VDD RWLEN RDUM12 VDD VSS nand3
xrowd13 VSS VDD RWLEN RDUM13 VDD VSS nand3
xrowd14 VSS VDD RWLEN RDUM14 VDD VSS nand3

* wordline wire, about 70 um of poly strapped in metal1
cwl0 WL0 VSS 8f
cwl1 WL1 VSS 8f
cwl2 WL2 VSS 8f
cwl3 WL3 VSS 8f
cwl4 WL4 VSS 8f
cwl5 WL5 VSS 8f
cwl6 WL6 VSS 8f
cwl7 WL7 VSS 8f
cwl8 WL8 VSS 8f
cwl9 WL9 VSS 8f
cwl10 WL10 VSS 8f
cwl11 WL11 VSS 8f
cwl12 WL12 VSS 8f
cwl13 WL13 VSS 8f
cwl14 WL14 VSS 8f
cwl15 WL15 VSS 8f
* enable wire along the 16 rows
cwlen WLEN VSS 10f
crwlen RWLEN VSS 10f
.ends row_decoder
