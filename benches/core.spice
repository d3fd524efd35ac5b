* the blocks that set the frequency: trim DAC, bias, start and ring, with the pulse former's
* input gates on every tap in place of the pulse former and buffers
.subckt lsp_core IREF EN T0 T1 T2 T3 T4 T5 A0 A1 A2 A3 R0 R1 R2 R3 RUN AID VBN VBP VDD VSS
xdac IREF T0 T1 T2 T3 T4 T5 IDAC VDD VSS lsp_dac
xbias IDAC AID VBN VBP VDD VSS lsp_bias
xstart VBP AID RUN VDD VSS lsp_start
xring EN VBN VBP RUN A0 A1 A2 A3 R0 R1 R2 R3 REST VDD VSS lsp_ring

xla0 A0 VDD VSS lsp_tap_load
xla1 A1 VDD VSS lsp_tap_load
xla2 A2 VDD VSS lsp_tap_load
xla3 A3 VDD VSS lsp_tap_load
xlr0 R0 VDD VSS lsp_tap_load
xlr1 R1 VDD VSS lsp_tap_load
xlr2 R2 VDD VSS lsp_tap_load
xlr3 R3 VDD VSS lsp_tap_load
.ends lsp_core

* one xor input of lsp_pulse_xor: its inverter with the inverter's wire, and one n and one p gate
.subckt lsp_tap_load IN VDD VSS
xni OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xpi OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xcw OUT VSS cparasitic C=1f
xng VSS IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xpg VDD IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends lsp_tap_load
