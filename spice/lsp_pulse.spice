* pulse former, four blanked xor gates and the clock gate
.subckt lsp_pulse A0 A1 A2 A3 R0 R1 R2 R3 BIAS_OK P0 P1 P2 P3 C VDD VSS
xphase0 A0 R0 BLANK P0 RN0 VDD VSS lsp_pulse_xor
xphase1 A1 R1 BLANK P1 RN1 VDD VSS lsp_pulse_xor
xphase2 A2 R2 BLANK P2 RN2 VDD VSS lsp_pulse_xor
xphase3 A3 R3 BLANK P3 RN3 VDD VSS lsp_pulse_xor

* the clock takes R_0 inverted from phase 0, so R_0 carries no extra gate load
xclock RN0 BIAS_OK C BLANK VDD VSS lsp_pulse_clk
.ends lsp_pulse
