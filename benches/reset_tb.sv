`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam real VCM         = 0.9;
    localparam real VREF        = 0.3;

    logic       clk = 1'b1;
    logic       pd;
    logic [6:0] trim;
    real        vinp, vinn, vrefp, vrefn;
    real        voutp, voutn;
    logic [6:0] d;
    logic       ready;
    logic       bias_en, run, sequencer_ready;

    sequencer logic_only (.clk(clk), .pd(pd), .bias_en(bias_en), .run(run), .ready(sequencer_ready));

    hinres stage (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
        .clk(clk), .pd(pd), .trim(trim),
        .voutp(voutp), .voutn(voutn), .d(d), .ready(ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // UNKNOWN OUTPUTS
    // Each bit is tested alone, because Icarus 13 misjudges $isunknown on a concatenation.
    int unknowns = 0;

    task automatic known(input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            $display("%s is %b at %.2f ns", name, value, $realtime);
        end
    endtask

    task automatic number(input string name, input real value);
        if (value != value) begin
            unknowns++;
            $display("%s is not a number at %.2f ns", name, $realtime);
        end
    endtask

    task automatic check_outputs();
        known("bias_en", bias_en);
        known("run", run);
        known("ready", sequencer_ready);
        for (int bit_index = 0; bit_index < 7; bit_index++)
            known($sformatf("stage d[%0d]", bit_index), d[bit_index]);
        known("stage ready", ready);
        number("stage voutp", voutp);
        number("stage voutn", voutn);
    endtask

    // RUN
    initial begin
        // pd goes from unknown to high, as with a supply ramp, because the flops reset on its rising edge.
        #1 pd = 1'b1;
        #4 check_outputs();
        repeat (3) begin
            @(negedge clk) #2 check_outputs();
            @(posedge clk) #2 check_outputs();
        end

        trim  = 7'd64;
        vinp  = VCM + 0.04;
        vinn  = VCM - 0.04;
        vrefp = VCM + VREF / 2.0;
        vrefn = VCM - VREF / 2.0;

        @(negedge clk) #5 pd = 1'b0;
        repeat (14) begin
            @(posedge clk) #2 check_outputs();
            @(negedge clk) #2 check_outputs();
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
