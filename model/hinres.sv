// Real-number model of the hinres residue stage.
module hinres #(
    parameter real    ALPHA   = 5.2,     // amplifier gain (V/V)
    parameter real    BETA    = 0.0,     // amplifier cubic term (V/V^3)
    parameter real    OFFSET  = 0.0,     // amplifier input offset (V)
    parameter real    OCM     = 0.9,     // output common mode (V)
    parameter real    RATIO0  = 1.3,     // Ctop/Cs at trim code 0
    parameter real    WEIGHT0 = 0.0,
    parameter real    WEIGHT1 = 0.0,
    parameter real    WEIGHT2 = 0.0,
    parameter real    WEIGHT3 = 0.0,
    parameter real    WEIGHT4 = 0.0,
    parameter real    WEIGHT5 = 0.0,
    parameter real    WEIGHT6 = 0.0,
    parameter real    NOISE   = 0.0,     // rms at the stage input (V)
    parameter real    VDD     = 1.8,
    parameter integer SEED    = 1
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       clk,              // high is track
    input  logic       pd,
    input  logic [6:0] trim,
    output real        voutp,
    output real        voutn,
    output logic [6:0] d,
    output logic       ready
);

    logic bias_en;
    logic run;

    sequencer wake_up (.clk(clk), .pd(pd), .bias_en(bias_en), .run(run), .ready(ready));

    // AMPLIFIER
    function automatic real amplifier(input real x);
        return ALPHA * (x - OFFSET) + BETA * (x - OFFSET) ** 3;
    endfunction

    // TRIM ATTENUATION
    real weight [7] = '{WEIGHT0, WEIGHT1, WEIGHT2, WEIGHT3, WEIGHT4, WEIGHT5, WEIGHT6};

    function automatic real attenuation(input logic [6:0] bits);
        real ratio = RATIO0;
        for (int i = 0; i < 7; i++)
            if (bits[i]) ratio += weight[i];
        return 1.0 / ratio;
    endfunction

    // CONVERSION
    integer     seed = SEED;
    real        vin, vref, vdac, noise;
    real        vod_held;
    real        not_a_number = 0.0 / 0.0;
    logic [6:0] decision;
    int         code;

    always @(negedge clk) begin
        if (bias_en === 1'b1 && run === 1'b1) begin
            vin  = vinp - vinn;
            vref = vrefp - vrefn;

            for (int k = 1; k <= 7; k++)
                decision[k - 1] = vin > (k - 4) * vref / 4.0;
            code = $countones(decision);
            vdac = (code - 3.5) * vref / 4.0;

            // An undriven trim pin gives a residue that is not a number, as the stage's would be unknown
            noise    = NOISE * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
            vod_held = $isunknown(trim) ? not_a_number : amplifier(attenuation(trim) * (vin + noise - vdac));
        end
    end

    // The stage wakes with no decision held, so d is never unknown after a power-down.
    always @(posedge bias_en) decision = '0;

    // OUTPUTS
    real vod;

    always @* begin
        if (run === 1'b1 && clk === 1'b0) vod = vod_held;
        else                              vod = amplifier(0.0);

        if (bias_en === 1'b1) begin
            voutp = OCM + vod / 2.0;
            voutn = OCM - vod / 2.0;
            d     = decision;
        end else begin
            voutp = VDD;
            voutn = VDD;
            d     = '0;
        end
    end

endmodule
