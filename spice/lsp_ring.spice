* four cells and the loop gate; cell 0 takes its gating from cell 3 through the loop inversion
.subckt lsp_ring EN VBN VBP OK A0 A1 A2 A3 R0 R1 R2 R3 REST VDD VSS
xloop A4 R3 EN OK A0 S0C S0R RST REST VDD VSS lsp_loop
xcell0 A0 S0C S0R A1 Y0 R0 VBN VBP OK RST VDD VSS lsp_cell
xcell1 A1 Y0 R0 A2 Y1 R1 VBN VBP OK RST VDD VSS lsp_cell
xcell2 A2 Y1 R1 A3 Y2 R2 VBN VBP OK RST VDD VSS lsp_cell
xcell3 A3 Y2 R2 A4 Y3 R3 VBN VBP OK RST VDD VSS lsp_cell
.ends lsp_ring
