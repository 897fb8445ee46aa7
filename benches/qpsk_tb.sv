// filtered QPSK through the model, one sample a line in and out

module qpsk_tb #(
    parameter int TRIM_CODE = 3
);
    real x_i, x_q, y_i, y_q;
    int source, sink, fields;

    odel_model dut (
        .en(1'b1), .trim(3'(TRIM_CODE)), .x_i(x_i), .x_q(x_q), .y_i(y_i), .y_q(y_q)
    );

    initial begin
        source = $fopen("baseband.txt", "r");
        sink = $fopen("output.txt", "w");
        if (source == 0 || sink == 0) begin
            $display("qpsk_tb: cannot open baseband.txt or output.txt");
            $fatal(1);
        end
        while (!$feof(source)) begin
            fields = $fscanf(source, "%f %f\n", x_i, x_q);
            if (fields != 2) break;
            #1;
            $fdisplay(sink, "%.12e %.12e", y_i, y_q);
        end
        $fclose(source);
        $fclose(sink);
        $finish;
    end
endmodule
