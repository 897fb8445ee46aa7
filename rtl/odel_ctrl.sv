// odel control word: three-wire serial register
//
// Word, first bit first: EN, TRIM[2:0], ATTEN[2:0], SPARE. SDI is sampled on
// the SCLK rise while CSN is low, and the word is applied on the CSN rise only
// when exactly eight SCLK rises came in between.

module odel_ctrl #(
    parameter logic [2:0] TRIM_FROZEN = 3'd3
) (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csn,
    output logic       en,
    output logic [2:0] trim,
    output logic [2:0] atten,
    output logic       spare
);

    logic [7:0] shift;
    logic [3:0] count;
    logic       clear;

    // CSN high holds the shift side cleared between words
    assign clear = csn | ~rst_n;

    // shift and count, saturating at nine
    always_ff @(posedge sclk or posedge clear) begin
        if (clear) begin
            shift <= 8'd0;
            count <= 4'd0;
        end else begin
            shift <= {shift[6:0], sdi};
            if (count != 4'd9) count <= count + 4'd1;
        end
    end

    // apply
    // The CSN rise that loads this register also starts the clear of count and
    // shift. The load holds because the clear reaches their outputs later than
    // CSN reaches this clock, which the flow times with its clear arcs enabled.
    always_ff @(posedge csn or negedge rst_n) begin
        if (!rst_n) begin
            en    <= 1'b0;
            trim  <= TRIM_FROZEN;
            atten <= 3'd0;
            spare <= 1'b0;
        end else if (count == 4'd8) begin
            {en, trim, atten, spare} <= shift;
        end
    end

endmodule
