* LargeSpanPulser macro
.subckt lsp_top IREF EN T0 T1 T2 T3 T4 T5 PH0 PH1 PH2 PH3 CLK VDD VSS
xdac IREF T0 T1 T2 T3 T4 T5 IDAC VDD VSS lsp_dac
xbias IDAC AID VBN VBP VDD VSS lsp_bias
xstart VBP REST AID RUN VDD VSS lsp_start
xring EN VBN VBP RUN A0 A1 A2 A3 R0 R1 R2 R3 REST VDD VSS lsp_ring
xpulse A0 A1 A2 A3 R0 R1 R2 R3 RUN P0 P1 P2 P3 C VDD VSS lsp_pulse
xbuf P0 P1 P2 P3 C PH0 PH1 PH2 PH3 CLK VDD VSS lsp_outbuf
.ends lsp_top
