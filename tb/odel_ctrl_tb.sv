module odel_ctrl_tb #(
    parameter int TRIM_FROZEN = -1
);

    // pure gain, so that any image comes from the trim window
    localparam real GAIN      = 0.3;

    // window narrowed so that a code two steps from the frozen one leaves it
    localparam real SKEW_PS   = 10.0;
    localparam real MARGIN_PS = 60.0;
    localparam real STEP_PS   = 45.0;

    localparam int  TONE_POINTS = 16;
    localparam real TONE_VOLTS  = 0.2;
    localparam real PI          = 3.14159265358979323846;
    localparam real HALF_SCLK   = 50.0;

    logic       rst_n, sclk, sdi, csn;
    logic       en, spare;
    logic [2:0] trim, atten;
    real        x_i, x_q, y_i, y_q;

    // reference model driven straight from the expected word
    logic [7:0] expected;
    real        reference_i, reference_q;

    int failures = 0;
    int checks   = 0;

    // word pairs and word lengths
    logic [7:0] old_words[5] = '{8'h00, 8'hff, 8'hb4, 8'h4b, 8'he1};
    logic [7:0] new_words[5] = '{8'hff, 8'h00, 8'h4b, 8'hb4, 8'h1e};
    int         lengths[5]   = '{0, 3, 7, 8, 9};
    string      case_name;
    int         outside_codes;

    odel_ctrl #(
        .TRIM_FROZEN(3'(TRIM_FROZEN))
    ) control (
        .rst_n(rst_n),
        .sclk(sclk),
        .sdi(sdi),
        .csn(csn),
        .en(en),
        .trim(trim),
        .atten(atten),
        .spare(spare)
    );

    odel_model #(
        .GAIN_RE(GAIN), .GAIN_IM(0.0),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.0), .IM3_IM(0.0),
        .TRIM_FROZEN(TRIM_FROZEN),
        .TRIM_STEP_PS(STEP_PS),
        .EARLY_MARGIN_PS(MARGIN_PS),
        .LATE_MARGIN_PS(MARGIN_PS),
        .DIE_SKEW_PS(SKEW_PS)
    ) model (
        .en(en),
        .trim(trim),
        .x_i(x_i),
        .x_q(x_q),
        .y_i(y_i),
        .y_q(y_q)
    );

    odel_model #(
        .GAIN_RE(GAIN), .GAIN_IM(0.0),
        .IMAGE_RE(0.0), .IMAGE_IM(0.0),
        .CARRIER_RE(0.0), .CARRIER_IM(0.0),
        .IM3_RE(0.0), .IM3_IM(0.0),
        .TRIM_FROZEN(TRIM_FROZEN),
        .TRIM_STEP_PS(STEP_PS),
        .EARLY_MARGIN_PS(MARGIN_PS),
        .LATE_MARGIN_PS(MARGIN_PS),
        .DIE_SKEW_PS(SKEW_PS)
    ) reference (
        .en(expected[7]),
        .trim(expected[6:4]),
        .x_i(x_i),
        .x_q(x_q),
        .y_i(reference_i),
        .y_q(reference_q)
    );

    function automatic logic [7:0] reset_word();
        return {1'b0, 3'(TRIM_FROZEN), 3'd0, 1'b0};
    endfunction

    function automatic bit inside_window(input int code);
        real shift_ps;
        shift_ps = real'(code - TRIM_FROZEN) * STEP_PS;
        return shift_ps + SKEW_PS <= MARGIN_PS && shift_ps + SKEW_PS >= -MARGIN_PS
            && shift_ps <= MARGIN_PS && shift_ps >= -MARGIN_PS;
    endfunction

    task automatic fail(input string context_name, input string message);
        failures++;
        $display("failed: %s: %s", context_name, message);
    endtask

    // serial port, bits[edges - 1] first
    task automatic clock_bits(input logic [8:0] bits, input int edges);
        for (int index = edges - 1; index >= 0; index--) begin
            sdi = bits[index];
            #(HALF_SCLK) sclk = 1'b1;
            #(HALF_SCLK) sclk = 1'b0;
        end
    endtask

    task automatic send(input logic [8:0] bits, input int edges);
        csn = 1'b0;
        #(HALF_SCLK);
        clock_bits(bits, edges);
        #(HALF_SCLK) csn = 1'b1;
        #(HALF_SCLK);
    endtask

    task automatic write_word(input logic [7:0] word);
        send({1'b0, word}, 8);
        expected = word;
    endtask

    task automatic pulse_reset();
        #(HALF_SCLK) rst_n = 1'b0;
        #(HALF_SCLK) rst_n = 1'b1;
        expected = reset_word();
    endtask

    // register outputs against the expected word
    task automatic check_register(input string context_name);
        logic [7:0] word;
        word = {en, trim, atten, spare};
        checks++;
        if (word !== expected) begin
            fail(context_name, $sformatf("en %b trim %0d atten %0d spare %b, expected en %b trim %0d atten %0d spare %b",
                en, trim, atten, spare, expected[7], expected[6:4], expected[3:1], expected[0]));
        end
    endtask

    // gain and image of one tone period through the model
    task automatic check_model(input string context_name);
        real phase, gain_re, gain_im, image_re, image_im, gain, image;
        bit  matched, silent;
        gain_re  = 0.0;
        gain_im  = 0.0;
        image_re = 0.0;
        image_im = 0.0;
        matched  = 1'b1;
        silent   = 1'b1;
        for (int point = 0; point < TONE_POINTS; point++) begin
            phase = 2.0 * PI * real'(point) / real'(TONE_POINTS);
            x_i = TONE_VOLTS * $cos(phase);
            x_q = TONE_VOLTS * $sin(phase);
            #1;
            if (y_i != reference_i || y_q != reference_q) matched = 1'b0;
            if (y_i != 0.0 || y_q != 0.0) silent = 1'b0;
            gain_re  += y_i * $cos(phase) + y_q * $sin(phase);
            gain_im  += y_q * $cos(phase) - y_i * $sin(phase);
            image_re += y_i * $cos(phase) - y_q * $sin(phase);
            image_im += y_q * $cos(phase) + y_i * $sin(phase);
        end
        x_i   = 0.0;
        x_q   = 0.0;
        gain  = $sqrt(gain_re * gain_re + gain_im * gain_im) / (TONE_VOLTS * TONE_POINTS);
        image = $sqrt(image_re * image_re + image_im * image_im) / (TONE_VOLTS * TONE_POINTS);

        checks++;
        if (!matched) fail(context_name, "model output differs from the reference model at the expected word");
        if (expected[7] == 1'b0) begin
            checks++;
            if (!silent) fail(context_name, "output with EN low");
        end else begin
            checks += 2;
            if (gain < 0.1) fail(context_name, $sformatf("gain %g with EN high", gain));
            if (inside_window(int'(expected[6:4]))) begin
                if (image > 1.0e-9 * gain) begin
                    fail(context_name, $sformatf("image %g at code %0d inside the window", image, expected[6:4]));
                end
            end else if (image < 1.0e-3 * gain) begin
                fail(context_name, $sformatf("no image at code %0d outside the window", expected[6:4]));
            end
        end
    endtask

    task automatic check_all(input string context_name);
        check_register(context_name);
        check_model(context_name);
    endtask

    initial begin
        if (TRIM_FROZEN < 0 || TRIM_FROZEN > 7) begin
            $fatal(1, "TRIM_FROZEN %0d is not a trim code", TRIM_FROZEN);
        end

        // the image check proves nothing unless some code leaves the window
        outside_codes = 0;
        for (int code = 0; code < 8; code++) begin
            if (!inside_window(code)) outside_codes++;
        end
        if (outside_codes == 0 || !inside_window(TRIM_FROZEN)) begin
            $fatal(1, "the model window does not separate the codes");
        end

        // reset
        x_i   = 0.0;
        x_q   = 0.0;
        rst_n = 1'b0;
        sclk  = 1'b0;
        sdi   = 1'b0;
        csn   = 1'b1;
        expected = reset_word();
        #(HALF_SCLK);
        check_all("in reset");
        rst_n = 1'b1;
        #(HALF_SCLK);
        check_all("after reset");

        // every word
        for (int word = 0; word < 256; word++) begin
            write_word(8'(word));
            check_all($sformatf("word %02h", word));
        end

        // short, full and long words
        foreach (old_words[pair]) begin
            foreach (lengths[length]) begin
                case_name = $sformatf("%0d edges, word %02h over %02h", lengths[length], new_words[pair], old_words[pair]);
                write_word(old_words[pair]);

                // a short word sends the first bits of the word, a long one a bit ahead of it
                if (lengths[length] > 8) send({~new_words[pair][7], new_words[pair]}, 9);
                else send({1'b0, new_words[pair]} >> (8 - lengths[length]), lengths[length]);
                if (lengths[length] == 8) expected = new_words[pair];
                check_all(case_name);

                write_word(~expected);
                check_all({case_name, ", next word"});
            end
        end

        // SCLK with CSN high is ignored
        write_word(8'hb4);
        clock_bits(9'h04b, 8);
        send(9'h0, 0);
        check_all("8 edges with CSN high");

        // reset in the middle of a word
        write_word(8'hf5);
        csn = 1'b0;
        #(HALF_SCLK);
        clock_bits(9'h00f, 4);
        #(HALF_SCLK) rst_n = 1'b0;
        expected = reset_word();
        #(HALF_SCLK);
        check_all("reset after 4 edges");
        rst_n = 1'b1;
        clock_bits(9'h00f, 4);
        #(HALF_SCLK) csn = 1'b1;
        #(HALF_SCLK);
        check_all("4 edges after a reset in the word");

        write_word(8'hf5);
        csn = 1'b0;
        #(HALF_SCLK);
        clock_bits(9'h0ff, 8);
        pulse_reset();
        #(HALF_SCLK) csn = 1'b1;
        #(HALF_SCLK);
        check_all("reset after 8 edges, before CSN rise");

        write_word(8'hd3);
        check_all("first word after a reset");

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
