// odel: real-number model at complex baseband
//
//   y = a x + b conj(x) + c + d conj(x)^3
//
// x = x_i + j x_q is the baseband in volts differential, y = y_i + j y_q the
// envelope at the 100 ohm load in volts differential, so the load carries
// Re{y exp(j 2 pi f_lo t)}. The default terms come from the model bench at tt
// on the extracted core with the master LO as the duty loop sets it; make
// model-terms runs it (run folder build/model-terms) and writes the block
// below. Phases are referred to the master LO on the I top-gate LO's cycle.
// The trim step is the mean step of the trim bench at tt.

module odel_model #(
    // terms written by model/write_terms.tcl (make model-terms)
    parameter real GAIN_RE         = -0.29341,
    parameter real GAIN_IM         = -0.0545123,
    parameter real IMAGE_RE        = 0.000109556,
    parameter real IMAGE_IM        = 0.000198466,
    parameter real CARRIER_RE      = -4.10203e-05,
    parameter real CARRIER_IM      = -6.45551e-05,
    parameter real IM3_RE          = 0.0028207,
    parameter real IM3_IM          = 0.00788793,
    parameter real EARLY_MARGIN_PS = 147.823,
    parameter real LATE_MARGIN_PS  = 125.323,
    // end of written terms

    // trim: divider edge against the master-LO window
    parameter int  TRIM_FROZEN     = 3,
    parameter real TRIM_STEP_PS    = 45.0,
    parameter real DIE_SKEW_PS     = 0.0,
    parameter real LO_HZ           = 915.2e6
) (
    input  logic       en,
    input  logic [2:0] trim,
    input  real        x_i,
    input  real        x_q,
    output real        y_i,
    output real        y_q
);

    localparam real PI = 3.14159265358979323846;

    // edge left outside the window, in seconds
    function automatic real overrun(input real shift_ps);
        real inside_ps;
        inside_ps = shift_ps;
        if (inside_ps > LATE_MARGIN_PS) inside_ps = LATE_MARGIN_PS;
        if (inside_ps < -EARLY_MARGIN_PS) inside_ps = -EARLY_MARGIN_PS;
        return (shift_ps - inside_ps) * 1.0e-12;
    endfunction

    real shift_ps, theta_i, theta_q;
    real alpha_re, alpha_im, beta_re, beta_im, turned_re;
    real a_re, a_im, b_re, b_im;
    real xc_re, xc_im, xc2_re, xc2_im, xc3_re, xc3_im;

    always_comb begin
        // I and Q conversions of the bench's terms: alpha = a + b, beta = j (a - b)
        alpha_re = GAIN_RE + IMAGE_RE;
        alpha_im = GAIN_IM + IMAGE_IM;
        beta_re  = IMAGE_IM - GAIN_IM;
        beta_im  = GAIN_RE - IMAGE_RE;

        // a divider edge past the window sets its path's commutation late or early
        shift_ps = (real'(int'(trim)) - real'(TRIM_FROZEN)) * TRIM_STEP_PS;
        theta_i  = 2.0 * PI * LO_HZ * overrun(shift_ps + DIE_SKEW_PS);
        theta_q  = 2.0 * PI * LO_HZ * overrun(shift_ps);

        // alpha exp(-j theta_i), beta exp(-j theta_q)
        turned_re = alpha_re * $cos(theta_i) + alpha_im * $sin(theta_i);
        alpha_im  = alpha_im * $cos(theta_i) - alpha_re * $sin(theta_i);
        alpha_re  = turned_re;
        turned_re = beta_re * $cos(theta_q) + beta_im * $sin(theta_q);
        beta_im   = beta_im * $cos(theta_q) - beta_re * $sin(theta_q);
        beta_re   = turned_re;

        // back to gain and image: a = (alpha - j beta) / 2, b = (alpha + j beta) / 2
        a_re = 0.5 * (alpha_re + beta_im);
        a_im = 0.5 * (alpha_im - beta_re);
        b_re = 0.5 * (alpha_re - beta_im);
        b_im = 0.5 * (alpha_im + beta_re);

        // conj(x) and its cube
        xc_re  = x_i;
        xc_im  = -x_q;
        xc2_re = xc_re * xc_re - xc_im * xc_im;
        xc2_im = 2.0 * xc_re * xc_im;
        xc3_re = xc2_re * xc_re - xc2_im * xc_im;
        xc3_im = xc2_re * xc_im + xc2_im * xc_re;

        if (en === 1'b1) begin
            y_i = a_re * x_i - a_im * x_q
                + b_re * xc_re - b_im * xc_im
                + CARRIER_RE
                + IM3_RE * xc3_re - IM3_IM * xc3_im;
            y_q = a_re * x_q + a_im * x_i
                + b_re * xc_im + b_im * xc_re
                + CARRIER_IM
                + IM3_RE * xc3_im + IM3_IM * xc3_re;
        end else begin
            y_i = 0.0;
            y_q = 0.0;
        end
    end

endmodule
