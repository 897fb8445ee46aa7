module odel_ctrl_reset #(
    parameter int TRIM_FROZEN = -1
);

    localparam HALF_SCLK = 50;

    logic       rst_n, sclk, sdi, csn;
    logic       en, spare;
    logic [2:0] trim, atten;

    int unknown_outputs = 0;
    int checks          = 0;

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

    task automatic check_bit(input string moment, input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("unknown: %s: %s is %b", moment, name, value);
        end
    endtask

    task automatic check(input string moment);
        checks++;
        check_bit(moment, "en", en);
        for (int index = 2; index >= 0; index--) begin
            check_bit(moment, $sformatf("trim[%0d]", index), trim[index]);
        end
        for (int index = 2; index >= 0; index--) begin
            check_bit(moment, $sformatf("atten[%0d]", index), atten[index]);
        end
        check_bit(moment, "spare", spare);
    endtask

    task automatic clock_unknown(input int edges);
        repeat (edges) begin
            sdi = 1'bx;
            #(HALF_SCLK) sclk = 1'b1;
            #(HALF_SCLK) sclk = 1'b0;
        end
    endtask

    initial begin
        if (TRIM_FROZEN < 0 || TRIM_FROZEN > 7) begin
            $fatal(1, "TRIM_FROZEN %0d is not a trim code", TRIM_FROZEN);
        end

        // power-up with every input unknown, SCLK moving through reset
        rst_n = 1'bx;
        sclk  = 1'bx;
        sdi   = 1'bx;
        csn   = 1'bx;
        #(HALF_SCLK) rst_n = 1'b0;
        #(HALF_SCLK) sclk = 1'b1;
        #(HALF_SCLK) sclk = 1'bx;
        #(HALF_SCLK) sclk = 1'b0;
        #(HALF_SCLK) sclk = 1'bx;
        #(HALF_SCLK);
        check("in reset, inputs unknown");
        csn = 1'b1;
        #(HALF_SCLK) rst_n = 1'b1;
        #(HALF_SCLK);
        check("released with CSN high, SCLK and SDI unknown");
        sclk = 1'b1;
        #(HALF_SCLK) sclk = 1'bx;
        #(HALF_SCLK) sclk = 1'b0;
        #(HALF_SCLK);
        check("SCLK moving with CSN high");

        // CSN still unknown at the release
        csn = 1'bx;
        #(HALF_SCLK) rst_n = 1'b0;
        #(HALF_SCLK) rst_n = 1'b1;
        #(HALF_SCLK);
        check("released with CSN unknown");
        csn = 1'b1;
        #(HALF_SCLK);
        check("CSN high after a release with CSN unknown");

        // unknown data in a full word when reset arrives
        csn = 1'b0;
        #(HALF_SCLK);
        clock_unknown(8);
        #(HALF_SCLK) rst_n = 1'b0;
        #(HALF_SCLK);
        check("in reset after 8 unknown bits");
        rst_n = 1'b1;
        #(HALF_SCLK);
        check("released after 8 unknown bits");
        csn = 1'b1;
        #(HALF_SCLK);
        check("CSN rise after a reset in a word of unknown bits");

        // and in a short one, with SDI left unknown
        csn = 1'b0;
        #(HALF_SCLK);
        clock_unknown(5);
        #(HALF_SCLK) rst_n = 1'b0;
        #(HALF_SCLK) rst_n = 1'b1;
        #(HALF_SCLK) csn = 1'b1;
        #(HALF_SCLK);
        check("CSN rise after a reset in a short word of unknown bits");

        $display("checks run: %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
