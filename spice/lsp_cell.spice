* ring cell: c1, gated c2, gated regenerator, starved delay stage
* sc2 leads c2's input with its polarity, sreg leads the regenerator's input with its polarity
.subckt lsp_cell A SC2 SREG B Y R VBN VBP OK RST VDD VSS
xc1 A VBN VBP OK X VDD VSS lsp_cinv
xc2 X SC2 VBN VBP RST Z VDD VSS lsp_cinv_gated
xreg Z SREG SC2 OK Y R VDD VSS lsp_regen
xdel R Y VBN VBP OK B VDD VSS lsp_delay
.ends lsp_cell
