// Sinc3 decimator of the modulator bitstream, 128 bits to one word
//
// Every register changes on the falling edge of clk, half a period after dout has moved, and
// clk is the only clock. rst_n clears all registers at once and its release passes through two
// flops on the falling edge, so bit_in is first counted at the third falling edge after rst_n
// rises. word reads 0 from reset until the first strobe, which comes on the edge that takes the
// last bit of the third frame. Each later frame brings one word and a one-cycle strobe.

module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [21:0] word,
  output logic        word_valid
);

  // reset release
  logic [1:0] release_sync;
  logic       rst_sync_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign rst_sync_n = release_sync[1];

  // integrators at the bit rate
  // The sums wrap modulo 2^22 on long runs. The combs take the wrap out again, because every
  // word lies between 0 and 2^21.
  logic [21:0] integ1, integ2, integ3;
  logic [21:0] next1, next2, next3;

  assign next1 = integ1 + bit_in;
  assign next2 = integ2 + next1;
  assign next3 = integ3 + next2;

  // combs at the word rate
  logic [21:0] delay1, delay2, delay3;
  logic [21:0] comb1, comb2, comb3;

  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // frame count
  logic [6:0] phase;
  logic [1:0] frames_seen;
  logic       frame_end;

  assign frame_end = &phase;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      integ1      <= '0;
      integ2      <= '0;
      integ3      <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      phase       <= '0;
      frames_seen <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
    end else begin
      integ1     <= next1;
      integ2     <= next2;
      integ3     <= next3;
      phase      <= phase + 7'd1;
      word_valid <= 1'b0;

      if (frame_end) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;

        // the first two frames only fill the filter
        if (frames_seen == 2'd2) begin
          word       <= comb3;
          word_valid <= 1'b1;
        end else begin
          frames_seen <= frames_seen + 2'd1;
        end
      end
    end

endmodule
