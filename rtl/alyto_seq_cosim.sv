// Single-vector wrapper of alyto_seq for ngspice's d_cosim.

module alyto_seq_cosim (
    input  logic [2:0] digital_in,  // {ACT, PD, CLK32}
    output logic [0:0] digital_out  // {READY}
);

    alyto_seq sequencer (
        .CLK32(digital_in[0]),
        .PD   (digital_in[1]),
        .ACT  (digital_in[2]),
        .READY(digital_out[0])
    );

endmodule
