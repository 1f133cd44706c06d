// Power-down and wake-up sequencer of the hinres stage.
module sequencer (
    input  logic clk,
    input  logic pd,        // asynchronous, high is power-down
    output logic bias_en,
    output logic run,
    output logic ready
);

    localparam int unsigned READY_EDGE = 10;

    logic       clock_gated;
    logic [1:0] run_sync;
    logic [3:0] edge_count;

    assign bias_en = ~pd;

    // FIRST CLOCK GATE
    // A kit AND gate with clk on A, the input next to the output: with B low nothing inside it toggles.
    // A latch-based gate, or a mapped gate that inverts clk internally, draws about 0.2 uA from vdd
    // in power-down at ff, 85 C. Release pd while clk is low, because the gated clock otherwise rises
    // with pd's release.
    (* keep *) sky130_fd_sc_hd__and2_1 first_gate (.A(clk), .B(bias_en), .X(clock_gated));

    // RUN SYNCHRONISER
    always_ff @(posedge clock_gated or posedge pd) begin
        if (pd) run_sync <= 2'b00;
        else    run_sync <= {run_sync[0], 1'b1};
    end

    assign run = run_sync[1];

    // WAKE-UP COUNT
    always_ff @(posedge clock_gated or posedge pd) begin
        if (pd) begin
            edge_count <= '0;
            ready      <= 1'b0;
        end else if (edge_count == READY_EDGE - 1) begin
            ready <= 1'b1;
        end else begin
            edge_count <= edge_count + 4'd1;
        end
    end

endmodule
