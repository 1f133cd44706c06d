`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam real ALPHA       = 5.2;
    localparam real OCM         = 0.9;
    localparam real VDD         = 1.8;
    localparam real RATIO0      = 1.2;
    localparam real WEIGHT0     = 0.0011;
    localparam real WEIGHT1     = 0.0023;
    localparam real WEIGHT2     = 0.0041;
    localparam real WEIGHT3     = 0.0087;
    localparam real WEIGHT4     = 0.0163;
    localparam real WEIGHT5     = 0.0329;
    localparam real WEIGHT6     = 0.0661;
    localparam real VCM         = 0.9;
    localparam real VREF        = 0.3;
    localparam real TOLERANCE   = 1.0e-6;   // V
    localparam int  RUN_EDGE    = 7;
    localparam int  READY_EDGE  = 8;       // ready at the falling edge after it
    localparam real EDGE_WINDOW = 1.0;      // ns after the counted edge

    real        vinp  = VCM;
    real        vinn  = VCM;
    real        vrefp = VCM + VREF / 2.0;
    real        vrefn = VCM - VREF / 2.0;
    real        voutp, voutn;
    logic       clk   = 1'b1;
    logic       pd;
    logic [6:0] trim  = '0;
    logic [6:0] d;
    logic       ready;

    hinres #(
        .ALPHA(ALPHA), .BETA(0.0), .OFFSET(0.0), .OCM(OCM), .RATIO0(RATIO0),
        .WEIGHT0(WEIGHT0), .WEIGHT1(WEIGHT1), .WEIGHT2(WEIGHT2), .WEIGHT3(WEIGHT3),
        .WEIGHT4(WEIGHT4), .WEIGHT5(WEIGHT5), .WEIGHT6(WEIGHT6),
        .NOISE(0.0), .VDD(VDD), .SEED(1)
    ) stage (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
        .clk(clk), .pd(pd), .trim(trim),
        .voutp(voutp), .voutn(voutn), .d(d), .ready(ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // CHECKS
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("failed at %.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real expected);
        return value - expected < TOLERANCE && expected - value < TOLERANCE;
    endfunction

    // IDEAL STAGE
    real weight [7] = '{WEIGHT0, WEIGHT1, WEIGHT2, WEIGHT3, WEIGHT4, WEIGHT5, WEIGHT6};

    function automatic real ideal_ratio(input logic [6:0] bits);
        real ratio = RATIO0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (bits[bit_index] === 1'b1) ratio += weight[bit_index];
        return ratio;
    endfunction

    function automatic int ideal_code(input real vin, input real vref);
        int code = 0;
        for (int k = 1; k <= 7; k++)
            if (vin > (k - 4) * vref / 4.0) code++;
        return code;
    endfunction

    function automatic real ideal_residue(input real vin, input real vref, input logic [6:0] bits);
        return ALPHA * (vin - (ideal_code(vin, vref) - 3.5) * vref / 4.0) / ideal_ratio(bits);
    endfunction

    // POWER-DOWN MONITOR
    // Samples fall a quarter nanosecond off every edge of clk and pd, so they never race them.
    real pd_rise_time = 0.0;

    always @(posedge pd) pd_rise_time = $realtime;

    initial begin
        #0.25;
        forever begin
            if (pd === 1'b1) begin
                check(stage.bias_en === 1'b0, "bias_en is not low in power-down");
                check(stage.run === 1'b0, "run is not low in power-down");
                check(ready === 1'b0, "ready is not low in power-down");
                check(d === 7'b0, $sformatf("d = %b in power-down", d));
                check(voutp == VDD && voutn == VDD,
                      $sformatf("outputs at %.6f and %.6f V in power-down", voutp, voutn));
                if ($realtime - pd_rise_time > 2.0 * HALF_PERIOD)
                    check(stage.wake_up.clock_gated === 1'b0, "the gated clock is not low in power-down");
            end else if (pd === 1'b0) begin
                check(stage.bias_en === 1'b1, "bias_en is not high out of power-down");
            end
            #(HALF_PERIOD / 20.0);
        end
    end

    // The gated clock may fall once after pd rises while clk is high, and must not rise.
    always @(stage.wake_up.clock_gated)
        if (pd === 1'b1)
            check(stage.wake_up.clock_gated === 1'b0,
                  $sformatf("the gated clock went to %b in power-down", stage.wake_up.clock_gated));

    always @(negedge stage.run)
        if (pd === 1'b0) check(1'b0, "run fell out of power-down");

    always @(negedge ready)
        if (pd === 1'b0) check(1'b0, "ready fell out of power-down");

    // WAKE-UP EDGES
    // The count starts at the first rising edge of clk after the first falling edge that follows the
    // release of pd.
    int   edges;
    logic armed;
    real  run_edge_time, ready_edge_time, run_time, ready_time;

    always @(negedge pd) begin
        edges      = 0;
        armed      = 1'b0;
        run_time   = -1.0;
        ready_time = -1.0;
    end

    always @(posedge clk)
        if (pd === 1'b0 && armed) begin
            edges++;
            if (edges == RUN_EDGE)   run_edge_time   = $realtime;
        end

    always @(negedge clk)
        if (pd === 1'b0) begin
            armed = 1'b1;
            if (edges == READY_EDGE) ready_edge_time = $realtime;
        end

    always @(posedge stage.run)
        if (pd === 1'b0 && run_time < 0.0) run_time = $realtime;

    always @(posedge ready)
        if (pd === 1'b0 && ready_time < 0.0) ready_time = $realtime;

    task automatic check_edge(input string name, input real rise_time, input real edge_time, input string expected);
        if (rise_time < 0.0)
            check(1'b0, $sformatf("%s did not rise within %0d rising edges of clk after pd fell", name, edges));
        else
            check(rise_time >= edge_time && rise_time < edge_time + EDGE_WINDOW,
                  $sformatf("%s rose at %.2f ns, %s after pd fell is at %.2f ns", name, rise_time, expected, edge_time));
    endtask

    // STEPS
    task automatic wake_up(input real phase);
        @(posedge clk);
        #(phase) pd = 1'b0;
        #0.1 check(stage.bias_en === 1'b1, "bias_en did not rise with the release of pd");

        repeat (READY_EDGE + 2) @(posedge clk);
        check_edge("run", run_time, run_edge_time, $sformatf("counted rising edge %0d", RUN_EDGE));
        check_edge("ready", ready_time, ready_edge_time, $sformatf("the falling edge after counted rising edge %0d", READY_EDGE));
    endtask

    // pd rises 4 ns into an amplify phase, with a residue held.
    task automatic power_down();
        @(negedge clk);
        #4 pd = 1'b1;
        #0.1;
        check(stage.bias_en === 1'b0 && stage.run === 1'b0 && ready === 1'b0,
              $sformatf("bias_en, run and ready are %b%b%b 0.1 ns after pd rose", stage.bias_en, stage.run, ready));
        check(d === 7'b0 && voutp == VDD && voutn == VDD,
              $sformatf("d = %b and outputs at %.6f and %.6f V 0.1 ns after pd rose", d, voutp, voutn));
        repeat (4) @(posedge clk);
    endtask

    task automatic check_conversion(input real vin, input logic [6:0] code, input int expected, input real residue);
        check(ready === 1'b1 && stage.run === 1'b1, "ready or run is not high in a conversion");
        check($countones(d) == expected,
              $sformatf("code %0d at %.2f mV, trim %0d, ideal %0d", $countones(d), 1e3 * vin, code, expected));
        check(d === 7'((1 << expected) - 1),
              $sformatf("d = %b at %.2f mV, trim %0d, not the thermometer code of %0d", d, 1e3 * vin, code, expected));
        check(near(voutp - voutn, residue),
              $sformatf("residue %.6f mV at %.2f mV, trim %0d, ideal %.6f mV",
                        1e3 * (voutp - voutn), 1e3 * vin, code, 1e3 * residue));
        check(near((voutp + voutn) / 2.0, OCM),
              $sformatf("output common mode %.6f V at %.2f mV", (voutp + voutn) / 2.0, 1e3 * vin));
    endtask

    // The input moves during amplify to show that the residue is held.
    task automatic convert(input real vin, input logic [6:0] code);
        int  expected;
        real residue;

        @(posedge clk);
        #1;
        trim = code;
        vinp = VCM + vin / 2.0;
        vinn = VCM - vin / 2.0;
        #4;
        check(near(voutp - voutn, 0.0) && near((voutp + voutn) / 2.0, OCM),
              $sformatf("outputs at %.6f and %.6f V while tracking", voutp, voutn));

        @(negedge clk);
        expected = ideal_code(vinp - vinn, vrefp - vrefn);
        residue  = ideal_residue(vinp - vinn, vrefp - vrefn, code);
        #1;
        check_conversion(vin, code, expected, residue);
        vinp = VCM - vin / 2.0;
        vinn = VCM + vin / 2.0;
        #7;
        check_conversion(vin, code, expected, residue);
    endtask

    // Every input lies 12.5 mV off a multiple of 25 mV, then 1 mV either side of each threshold, then
    // beyond full scale.
    task automatic sweep(input logic [6:0] code);
        for (int step = 0; step < 24; step++)
            convert(-0.2875 + 0.025 * step, code);
        for (int k = 1; k <= 7; k++) begin
            convert((k - 4) * VREF / 4.0 - 1.0e-3, code);
            convert((k - 4) * VREF / 4.0 + 1.0e-3, code);
        end
        convert(0.4, code);
        convert(-0.4, code);
    endtask

    // RUN
    // Trim bit k is set in the codes 85, 102 and 120 where bits 0, 1 and 2 of k + 1 are set, so any two
    // trim bits differ in at least one code and a swap of two weights moves a residue.
    real        release_phase [4] = '{2.0, 7.0, 12.0, 17.0};   // ns after a rising edge of clk
    logic [6:0] trim_code [5]     = '{7'd0, 7'd127, 7'd85, 7'd102, 7'd120};

    initial begin
        // pd rises from unknown, which resets the sequencer as a supply ramp with pd high does.
        #1 pd = 1'b1;
        repeat (4) @(posedge clk);

        foreach (release_phase[n]) begin
            wake_up(release_phase[n]);
            foreach (trim_code[m]) sweep(trim_code[m]);
            power_down();
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
