.subckt wisrep CLK D0 DOUT0 VDD VSS
xctl CLK EN WR TRIP CKB PREB WEN WLEN RWLEN RBLPREB SAE STROBE VDD VSS control
xregd0 D0 CKB Q0 Q0N VDD VSS dff
xdec A0 A0N WLEN RWLEN WL0 RWL VDD VSS row_decoder
xrep RBL RWL WR RBLPREB TRIP VDD VSS replica_column
xcol0 BL0 BLB0 WL0 PREB WEN Q0 SAE STROBE DOUT0 VDD VSS column
xbias PREB VDD VSS bias_keeper
csae SAE VSS 12f
.ends wisrep
