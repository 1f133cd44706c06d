`timescale 1ns / 1ps

module model_tb #(
    parameter real    ALPHA   = 5.2,
    parameter real    BETA    = 0.0,
    parameter real    OFFSET  = 0.0,
    parameter real    OCM     = 0.9,
    parameter real    RATIO0  = 1.3,
    parameter real    WEIGHT0 = 0.0,
    parameter real    WEIGHT1 = 0.0,
    parameter real    WEIGHT2 = 0.0,
    parameter real    WEIGHT3 = 0.0,
    parameter real    WEIGHT4 = 0.0,
    parameter real    WEIGHT5 = 0.0,
    parameter real    WEIGHT6 = 0.0,
    parameter real    NOISE   = 0.0,
    parameter real    VDD     = 1.8,
    parameter integer SEED    = 1,
    parameter integer TRIM    = 0
);

    localparam real HALF_PERIOD = 10.0;
    localparam real RECORD_LEAD = 0.1;   // before the next rising edge

    real        vinp, vinn, vrefp, vrefn;
    real        voutp, voutn;
    logic       clk = 1'b1;
    logic       pd;
    logic [6:0] d;
    logic       ready;

    hinres #(
        .ALPHA(ALPHA), .BETA(BETA), .OFFSET(OFFSET), .OCM(OCM), .RATIO0(RATIO0),
        .WEIGHT0(WEIGHT0), .WEIGHT1(WEIGHT1), .WEIGHT2(WEIGHT2), .WEIGHT3(WEIGHT3),
        .WEIGHT4(WEIGHT4), .WEIGHT5(WEIGHT5), .WEIGHT6(WEIGHT6),
        .NOISE(NOISE), .VDD(VDD), .SEED(SEED)
    ) stage (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
        .clk(clk), .pd(pd), .trim(7'(TRIM)),
        .voutp(voutp), .voutn(voutn), .d(d), .ready(ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // STIMULUS
    string stimulus_path, record_path;
    real   vinp_line [$], vinn_line [$], vrefp_line [$], vrefn_line [$];

    task automatic read_stimulus();
        integer file, count, line_number;
        string  line, rest;
        real    value [4];
        real    magnitude;

        file = $fopen(stimulus_path, "r");
        if (file == 0) $fatal(1, "cannot read stimulus %s", stimulus_path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            // A fifth field catches trailing text after the four numbers.
            count = $sscanf(line, "%f %f %f %f %s", value[0], value[1], value[2], value[3], rest);
            if (count != 4)
                $fatal(1, "%s line %0d does not hold four numbers", stimulus_path, line_number);
            for (int i = 0; i < 4; i++) begin
                magnitude = value[i] < 0.0 ? -value[i] : value[i];
                if (!(magnitude < 1.0e3))
                    $fatal(1, "%s line %0d holds a value out of range", stimulus_path, line_number);
            end
            vinp_line.push_back(value[0]);
            vinn_line.push_back(value[1]);
            vrefp_line.push_back(value[2]);
            vrefn_line.push_back(value[3]);
        end
        $fclose(file);

        if (vinp_line.size() == 0) $fatal(1, "%s holds no conversion", stimulus_path);
    endtask

    // RUN
    integer record;
    int     code;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=PATH given");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=PATH given");
        read_stimulus();

        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "cannot write record %s", record_path);
        $fdisplay(record, "vin vref code residue");

        vinp  = 0.0;
        vinn  = 0.0;
        vrefp = 0.0;
        vrefn = 0.0;

        // Power-down starts after 1 ns, so that the sequencer sees a rising pd, and ends mid-way
        // through a low phase.
        #1 pd = 1'b1;
        #(9.5 * HALF_PERIOD - 1) pd = 1'b0;
        wait (ready === 1'b1);
        @(posedge clk);

        foreach (vinp_line[n]) begin
            if (clk !== 1'b1) $fatal(1, "conversion %0d starts outside the track phase", n);
            vinp  = vinp_line[n];
            vinn  = vinn_line[n];
            vrefp = vrefp_line[n];
            vrefn = vrefn_line[n];

            @(negedge clk);
            #(HALF_PERIOD - RECORD_LEAD);
            code = $countones(d);
            if (d !== 7'((1 << code) - 1)) $fatal(1, "conversion %0d gives d = %b, not a thermometer code", n, d);
            $fdisplay(record, "%.9e %.9e %0d %.9e", vinp - vinn, vrefp - vrefn, code, voutp - voutn);
            @(posedge clk);
        end

        $fclose(record);
        $finish;
    end

endmodule
