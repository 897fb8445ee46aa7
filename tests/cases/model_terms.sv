// one model instance a term, each driven by the same tone; prints the complex
// amplitude at baseband offsets +1, -1, 0 and -3 of every instance

module model_terms;
    localparam int SAMPLES = 64;
    localparam real PI = 3.14159265358979323846;
    localparam real AMPLITUDE = 0.3;
    localparam int COUNT = 6;

    logic enable;
    logic [2:0] code;
    real x_i, x_q;
    real y_i[COUNT], y_q[COUNT];
    real sum_re[COUNT][4], sum_im[COUNT][4];
    int offsets[4] = '{1, -1, 0, -3};

    odel_model #(
        .GAIN_RE(0.3), .GAIN_IM(0.1),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.0), .IM3_IM(0.0)
    ) gain (
        .en(enable), .trim(3'd3), .x_i(x_i), .x_q(x_q), .y_i(y_i[0]), .y_q(y_q[0]));
    odel_model #(
        .GAIN_RE(0.0), .GAIN_IM(0.0),
        .IMAGE_RE(0.02), .IMAGE_IM(-0.01),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.0), .IM3_IM(0.0)
    ) image (
        .en(enable), .trim(3'd3), .x_i(x_i), .x_q(x_q), .y_i(y_i[1]), .y_q(y_q[1]));
    odel_model #(
        .GAIN_RE(0.0), .GAIN_IM(0.0),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(1e-3), .CARRIER_IM(2e-3),
        .IM3_RE(0.0), .IM3_IM(0.0)
    ) carrier (
        .en(enable), .trim(3'd3), .x_i(x_i), .x_q(x_q), .y_i(y_i[2]), .y_q(y_q[2]));
    odel_model #(
        .GAIN_RE(0.0), .GAIN_IM(0.0),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.5), .IM3_IM(0.25)
    ) im3 (
        .en(enable), .trim(3'd3), .x_i(x_i), .x_q(x_q), .y_i(y_i[3]), .y_q(y_q[3]));
    odel_model #(
        .GAIN_RE(0.3), .GAIN_IM(0.0),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.0), .IM3_IM(0.0),
        .DIE_SKEW_PS(10.0), .EARLY_MARGIN_PS(60.0),
        .LATE_MARGIN_PS(60.0)
    ) in_window (
        .en(enable), .trim(3'd4), .x_i(x_i), .x_q(x_q), .y_i(y_i[4]), .y_q(y_q[4]));
    odel_model #(
        .GAIN_RE(0.3), .GAIN_IM(0.0),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.0), .IM3_IM(0.0),
        .DIE_SKEW_PS(10.0), .EARLY_MARGIN_PS(60.0),
        .LATE_MARGIN_PS(60.0)
    ) past_window (
        .en(enable), .trim(code), .x_i(x_i), .x_q(x_q), .y_i(y_i[5]), .y_q(y_q[5]));

    task automatic measure(input string label);
        for (int m = 0; m < COUNT; m++)
            for (int k = 0; k < 4; k++) begin
                sum_re[m][k] = 0.0;
                sum_im[m][k] = 0.0;
            end
        for (int n = 0; n < SAMPLES; n++) begin
            x_i = AMPLITUDE * $cos(2.0 * PI * n / SAMPLES);
            x_q = AMPLITUDE * $sin(2.0 * PI * n / SAMPLES);
            #1;
            for (int m = 0; m < COUNT; m++)
                for (int k = 0; k < 4; k++) begin
                    real angle;
                    angle = 2.0 * PI * offsets[k] * n / SAMPLES;
                    sum_re[m][k] += y_i[m] * $cos(angle) + y_q[m] * $sin(angle);
                    sum_im[m][k] += y_q[m] * $cos(angle) - y_i[m] * $sin(angle);
                end
        end
        for (int m = 0; m < COUNT; m++)
            for (int k = 0; k < 4; k++)
                $display("%s %0d %0d %.9f %.9f", label, m, offsets[k],
                    sum_re[m][k] / SAMPLES, sum_im[m][k] / SAMPLES);
    endtask

    initial begin
        enable = 1'b1;
        code = 3'd5;
        measure("on");
        enable = 1'b0;
        measure("off");
        $finish;
    end
endmodule
