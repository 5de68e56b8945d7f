* Output loads of the whole macro: a kit inverter and 10 fF on each output
XLDR ready 0 0 vload vload ldr sky130_fd_sc_hd__inv_1
XLDP ckp 0 0 vload vload ldp sky130_fd_sc_hd__inv_1
XLDN ckn 0 0 vload vload ldn sky130_fd_sc_hd__inv_1
XLDI divi 0 0 vload vload ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vload vload ldq sky130_fd_sc_hd__inv_1
CLDR ready 0 10f
CLDP ckp 0 10f
CLDN ckn 0 10f
CLDI divi 0 10f
CLDQ divq 0 10f
