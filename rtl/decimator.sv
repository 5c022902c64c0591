// Sinc1 decimator of the modulator's bit stream. It counts the ones on DOUT over windows of 4096
// CLK cycles and loads the count into READING at the end of each window, where it is held until
// the next one, with VALID high for that one cycle. RST_N clears everything at once, and its release
// passes through two flops, so the first window starts at the third rising CLK edge after RST_N rises.

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout,
    output logic [12:0] reading,
    output logic        valid
);

    localparam int unsigned WINDOW = 4096;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [11:0] cycle;
    logic [12:0] ones;
    logic        last;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign last    = (cycle == 12'(WINDOW - 1));

    // window counter and accumulator
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle <= '0;
            ones  <= '0;
        end else begin
            cycle <= last ? 12'd0 : cycle + 12'd1;
            ones  <= last ? 13'd0 : ones + {12'd0, dout};
        end
    end

    // output register
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reading <= '0;
            valid   <= 1'b0;
        end else begin
            valid <= last;
            if (last) reading <= ones + {12'd0, dout};
        end
    end

endmodule
