// Wake-up sequencer that raises READY once the oscillator has been seen running.

module alyto_seq #(
    parameter int N = 5  // CLK32 edges counted after the release synchroniser
) (
    input  logic CLK32,
    input  logic PD,
    input  logic ACT,
    output logic READY
);

    localparam int WIDTH = $clog2(N + 1);

    // CLOCK GATE
    // A plain AND is used so that nothing in the sequencer toggles in power-down. Release while
    // CLK32 is high gives one early edge, which the release synchroniser absorbs.
    logic clock;
    assign clock = CLK32 & ~PD;

    // RELEASE SYNCHRONISER
    logic [1:0] release_sync;

    always_ff @(posedge clock or posedge PD) begin
        if (PD) release_sync <= '0;
        else release_sync <= {release_sync[0], 1'b1};
    end

    // CLK32 COUNT
    logic [WIDTH-1:0] count;
    logic             count_done;

    always_ff @(posedge clock or posedge PD) begin
        if (PD) begin
            count      <= '0;
            count_done <= 1'b0;
        end else if (release_sync[1] && !count_done) begin
            if (count == WIDTH'(N - 1)) count_done <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // ACT EDGE COUNT
    // The flag needs four ACT edges (32 tank cycles), so a single glitch edge at release can't set it.
    logic [1:0] act_count;
    logic       act_flag;

    always_ff @(posedge ACT or posedge PD) begin
        if (PD) begin
            act_count <= '0;
            act_flag  <= 1'b0;
        end else if (!act_flag) begin
            if (act_count == 2'd3) act_flag <= 1'b1;
            act_count <= act_count + 1'b1;
        end
    end

    // FLAG SYNCHRONISER
    logic [1:0] flag_sync;

    always_ff @(posedge clock or posedge PD) begin
        if (PD) flag_sync <= '0;
        else flag_sync <= {flag_sync[0], act_flag};
    end

    // READY
    // Both terms only rise between resets, so the AND can't glitch.
    assign READY = count_done & flag_sync[1];

endmodule
