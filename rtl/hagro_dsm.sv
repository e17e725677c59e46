// Second-order delta-sigma modulator from the 10-bit fine word to the DAC code.
module hagro_dsm (
    input  logic       CLK,
    input  logic       RESET_N,
    input  logic [9:0] FINE,
    output logic [7:0] CODE
);

    localparam logic [9:0] FINE_LOW = 10'd4;
    localparam logic [9:0] FINE_HIGH = 10'd1015;
    localparam logic [7:0] RESET_CODE = 8'd128;

    logic [9:0] word;
    logic [1:0] first, second;  // quantiser error, one and two periods back
    logic signed [12:0] level;

    // WORD LIMIT
    // Within these words the code stays in 0..255 whatever the error history, so the clamp
    // below never acts and the error is always that of the unclamped code.
    always_comb begin
        if (FINE < FINE_LOW) word = FINE_LOW;
        else if (FINE > FINE_HIGH) word = FINE_HIGH;
        else word = FINE;
    end

    // ERROR FEEDBACK
    assign level = $signed({3'b000, word}) + $signed({10'd0, first, 1'b0}) - $signed({11'd0, second});

    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            first <= 2'd0;
            second <= 2'd0;
            CODE <= RESET_CODE;
        end else begin
            first <= level[1:0];
            second <= first;
            if (level < 0) CODE <= 8'd0;
            else if (level[12:2] > 11'sd255) CODE <= 8'd255;
            else CODE <= level[9:2];
        end
    end

endmodule
