// Power-down and wake-up sequencer of the hinres stage.
module sequencer (
    input  logic clk,
    input  logic pd,        // asynchronous, high is power-down
    output logic bias_en,
    output logic run,
    output logic ready
);

    localparam int unsigned RUN_EDGE   = 7;
    localparam int unsigned READY_EDGE = 8;

    logic       hold_open;
    logic       release_held;
    logic       latch_open;
    logic       clock_enable;
    logic       clock_gated;
    logic [3:0] edge_count;

    assign bias_en = ~pd;

    // FIRST CLOCK GATE
    // The release of pd passes a latch open while clk is high and then one open while clk is low, so
    // the enable of the AND gate changes only just after a falling edge of clk, and the first gated
    // edge is the rising edge after the first falling edge that follows the release. A release within
    // about 1 ns before a falling edge may be caught at that edge or at the next, and a first latch
    // left metastable resolves within the low phase, before the AND gate passes clk. clk goes to the
    // pins next to the outputs of the two AND gates and the NOR gate, so nothing inside them toggles
    // in power-down. With the kit's latch-based gate (dlclkp) the stage drew 0.44 uA in power-down at
    // ff, 85 C, against 0.014 uA, because the cell's own inverters switch with clk.
    (* keep *) sky130_fd_sc_hd__and2_1  hold_gate (.A(clk), .B(bias_en), .X(hold_open));
    (* keep *) sky130_fd_sc_hd__dlrtp_1 release_latch (.D(bias_en), .GATE(hold_open), .RESET_B(bias_en), .Q(release_held));
    (* keep *) sky130_fd_sc_hd__nor2_1  open_gate (.A(pd), .B(clk), .Y(latch_open));
    (* keep *) sky130_fd_sc_hd__dlrtp_1 enable_latch (.D(release_held), .GATE(latch_open), .RESET_B(bias_en), .Q(clock_enable));
    (* keep *) sky130_fd_sc_hd__and2_1  first_gate (.A(clk), .B(clock_enable), .X(clock_gated));

    // WAKE-UP COUNT
    always_ff @(posedge clock_gated or posedge pd) begin
        if (pd)                            edge_count <= '0;
        else if (edge_count != READY_EDGE) edge_count <= edge_count + 4'd1;
    end

    // RUN
    // The stage tracks until the 7th gated edge, so the top plates follow vcmi without a break while
    // the bias comes up. From a release at any phase that edge comes 130 to 150 ns later, after vcmi
    // has reached its level, about 85 ns after the release at ss, 85 C.
    always_ff @(posedge clock_gated or posedge pd) begin
        if (pd)                                run <= 1'b0;
        else if (edge_count == RUN_EDGE - 1)   run <= 1'b1;
    end

    // READY
    // ready rises at the falling edge after the 8th gated edge, so the residue sampled at the 9th, 170
    // to 190 ns after the release, is the first one that it marks. A release that the first latch
    // misses just before a falling edge is caught one period later, and that sample comes about 191 ns
    // after the release.
    always_ff @(negedge clock_gated or posedge pd) begin
        if (pd)                            ready <= 1'b0;
        else if (edge_count == READY_EDGE) ready <= 1'b1;
    end

endmodule
