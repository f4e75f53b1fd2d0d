// sibvref test-access controller

module sibvref_tac (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       tp_en,
    output logic [2:0] tp_sel
);

  localparam logic [15:0] KEY = 16'hA53C;
  localparam int unsigned KEY_BITS = 16;
  localparam int unsigned COMMAND_BITS = 8;

  // the count stops one past the longest frame, so any longer frame reads as a wrong length
  localparam logic [4:0] COUNT_FULL = 5'(KEY_BITS + 1);

  logic [15:0] shift;
  logic [4:0]  count;
  logic        unlocked;

  wire key_frame     = count == 5'(KEY_BITS);
  wire command_frame = count == 5'(COMMAND_BITS);
  wire key_match     = shift == KEY;
  wire reserved_set  = shift[3:0] != 4'b0000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift    <= '0;
      count    <= '0;
      unlocked <= 1'b0;
      tp_en    <= 1'b0;
      tp_sel   <= '0;
    end else if (!cs_n) begin
      // shift in, MSB first
      shift <= {shift[14:0], sdi};
      if (count != COUNT_FULL) count <= count + 5'd1;
    end else if (count != '0) begin
      // close the frame
      count <= '0;
      if (key_frame && key_match) begin
        unlocked <= 1'b1;
      end else if (command_frame && unlocked && !reserved_set) begin
        // a command with the port off clears the channel too
        tp_en  <= shift[7];
        tp_sel <= shift[7] ? shift[6:4] : 3'd0;
      end else begin
        unlocked <= 1'b0;
        tp_en    <= 1'b0;
        tp_sel   <= '0;
      end
    end
  end

endmodule
