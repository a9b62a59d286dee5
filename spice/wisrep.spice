.subckt wisrep CLK CSB WEB ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 TRIM0 TRIM1 TRIM2 VDD VSS
xctl CLK EN WR TRIP CKB PREB WEN WLEN RWLEN RBLPREB SAE STROBE VDD VSS control

* input registers
xregcs CSB CKB CSQ EN VDD VSS dff
xregwe WEB CKB WEQ WR VDD VSS dff
xrega0 ADDR0 CKB A0 A0N VDD VSS dff
xrega1 ADDR1 CKB A1 A1N VDD VSS dff
xrega2 ADDR2 CKB A2 A2N VDD VSS dff
xrega3 ADDR3 CKB A3 A3N VDD VSS dff
xregd0 DIN0 CKB D0 D0N VDD VSS dff
xregd1 DIN1 CKB D1 D1N VDD VSS dff
xregd2 DIN2 CKB D2 D2N VDD VSS dff
xregd3 DIN3 CKB D3 D3N VDD VSS dff
xregd4 DIN4 CKB D4 D4N VDD VSS dff
xregd5 DIN5 CKB D5 D5N VDD VSS dff
xregd6 DIN6 CKB D6 D6N VDD VSS dff
xregd7 DIN7 CKB D7 D7N VDD VSS dff
xregd8 DIN8 CKB D8 D8N VDD VSS dff
xregd9 DIN9 CKB D9 D9N VDD VSS dff
xregd10 DIN10 CKB D10 D10N VDD VSS dff
xregd11 DIN11 CKB D11 D11N VDD VSS dff
xregd12 DIN12 CKB D12 D12N VDD VSS dff
xregd13 DIN13 CKB D13 D13N VDD VSS dff
xregd14 DIN14 CKB D14 D14N VDD VSS dff
xregd15 DIN15 CKB D15 D15N VDD VSS dff

xdec A0 A0N A1 A1N A2 A2N A3 A3N WLEN RWLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS row_decoder
xrep RBL RWL TRIM0 TRIM1 TRIM2 WR RBLPREB TRIP VDD VSS replica_column

* columns, bit 15 farthest from the row decoder
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D0 SAE STROBE DOUT0 VDD VSS column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D1 SAE STROBE DOUT1 VDD VSS column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D2 SAE STROBE DOUT2 VDD VSS column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D3 SAE STROBE DOUT3 VDD VSS column
xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D4 SAE STROBE DOUT4 VDD VSS column
xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D5 SAE STROBE DOUT5 VDD VSS column
xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D6 SAE STROBE DOUT6 VDD VSS column
xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D7 SAE STROBE DOUT7 VDD VSS column
xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D8 SAE STROBE DOUT8 VDD VSS column
xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D9 SAE STROBE DOUT9 VDD VSS column
xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D10 SAE STROBE DOUT10 VDD VSS column
xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D11 SAE STROBE DOUT11 VDD VSS column
xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D12 SAE STROBE DOUT12 VDD VSS column
xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D13 SAE STROBE DOUT13 VDD VSS column
xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D14 SAE STROBE DOUT14 VDD VSS column
xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN D15 SAE STROBE DOUT15 VDD VSS column

* control lines across the 16 columns, about 90 um each
csae SAE VSS 12f
cpreb PREB VSS 12f
cwen WEN VSS 12f
cstrobe STROBE VSS 12f
* register clock tree
cckb CKB VSS 20f
.ends wisrep
