// Power-down and wake-up sequencer of the hinres stage.
module sequencer (
    input  logic clk,
    input  logic pd,        // asynchronous, high is power-down
    output logic bias_en,
    output logic run,
    output logic ready
);

    localparam int unsigned READY_EDGE = 9;

    logic       latch_open;
    logic       clock_enable;
    logic       clock_gated;
    logic [1:0] run_sync;
    logic [3:0] edge_count;

    assign bias_en = ~pd;

    // FIRST CLOCK GATE
    // The enable is bias_en retimed by a latch that opens only while clk is low, so a release of pd
    // while clk is high waits for the next rising edge, and the gated clock never rises with the
    // release. A release a few hundred ps before a rising edge can leave the latch metastable and
    // shorten the first gated pulse, on which only run_sync[0] and edge_count[0] change. clk goes to
    // the pins next to the outputs of the NOR and AND gates, so nothing inside them toggles in
    // power-down. With the kit's latch-based gate (dlclkp) in their place the stage drew 0.44 uA in
    // power-down at ff, 85 C, against 0.014 uA, because the cell's own inverters switch with clk.
    (* keep *) sky130_fd_sc_hd__nor2_1  open_gate (.A(pd), .B(clk), .Y(latch_open));
    (* keep *) sky130_fd_sc_hd__dlrtp_1 enable_latch (.D(bias_en), .GATE(latch_open), .RESET_B(bias_en), .Q(clock_enable));
    (* keep *) sky130_fd_sc_hd__and2_1  first_gate (.A(clk), .B(clock_enable), .X(clock_gated));

    // RUN SYNCHRONISER
    always_ff @(posedge clock_gated or posedge pd) begin
        if (pd) run_sync <= 2'b00;
        else    run_sync <= {run_sync[0], 1'b1};
    end

    assign run = run_sync[1];

    // WAKE-UP COUNT
    always_ff @(posedge clock_gated or posedge pd) begin
        if (pd)                            edge_count <= '0;
        else if (edge_count != READY_EDGE) edge_count <= edge_count + 4'd1;
    end

    // READY
    // ready rises at the falling edge after the 9th gated edge, so the residue sampled at the next
    // rising edge is the first one that it marks. The residue is within 0.3 mV about 172 ns after
    // pd falls at ss, 85 C, and ready then comes 170 to 191 ns after the release at any phase. Set on
    // a rising edge, it would come up to 201.5 ns after a release that just misses an edge.
    always_ff @(negedge clock_gated or posedge pd) begin
        if (pd)                            ready <= 1'b0;
        else if (edge_count == READY_EDGE) ready <= 1'b1;
    end

endmodule
