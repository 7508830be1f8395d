// Sinc3 decimator of the modulator bitstream, 64, 128 or 256 bits to one word
//
// Three integrators run at the bit rate and three combs at the word rate, all on the falling
// edge of clk, half a period after dout has moved. Reset, power-down with its 64-cycle wake-up
// and a new osr code each restart the filter, which then fills for three frames before its first
// word. A word is flagged two cycles after its last bit, and dropped if pd is seen in those two
// cycles, since pd takes that long through its synchroniser.

module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic [1:0]  osr,
  input  logic        bit_in,
  output logic [24:0] word,
  output logic        word_valid
);

  localparam logic [6:0] WAKE_CYCLES = 7'd64;

  // reset release
  logic [1:0] release_sync;
  logic       rst_sync_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign rst_sync_n = release_sync[1];

  // mode synchronisers
  // These flops have no reset, so that a code held through reset is in use from the first bit
  // after release. They sample the pins on every edge, reset or not.
  logic [1:0] pd_sync;
  logic [1:0] osr_meta, osr_sync, code;

  always_ff @(negedge clk) begin
    pd_sync  <= {pd_sync[0], pd};
    osr_meta <= osr;
    osr_sync <= osr_meta;
    code     <= osr_sync;
  end

  // restart
  logic [6:0] wake;
  logic       asleep, restart;

  assign asleep  = pd_sync[1];
  assign restart = asleep || wake != '0 || osr_sync != code;

  // integrators at the bit rate
  // The sums wrap modulo 2^25 on long runs. The combs take the wrap out again, because every
  // word lies between 0 and 2^24.
  logic [24:0] integ1, integ2, integ3;
  logic [24:0] next1, next2, next3;

  assign next1 = integ1 + bit_in;
  assign next2 = integ2 + next1;
  assign next3 = integ3 + next2;

  // combs at the word rate
  logic [24:0] delay1, delay2, delay3;
  logic [24:0] comb1, comb2, comb3;

  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // frame count
  // Codes 00 and 11 give 128, 01 gives 64 and 10 gives 256.
  logic [7:0] phase;
  logic [1:0] frames_seen;
  logic       frame_end;

  assign frame_end = code == 2'b01 ? &phase[5:0]
                   : code == 2'b10 ? &phase
                   : &phase[6:0];

  // strobe two cycles behind the word
  logic [1:0] pending;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      wake        <= '0;
      integ1      <= '0;
      integ2      <= '0;
      integ3      <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      phase       <= '0;
      frames_seen <= '0;
      pending     <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
    end else if (restart) begin
      wake        <= asleep ? WAKE_CYCLES : wake - (wake != '0);
      integ1      <= '0;
      integ2      <= '0;
      integ3      <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      phase       <= '0;
      frames_seen <= '0;
      pending     <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
    end else begin
      integ1     <= next1;
      integ2     <= next2;
      integ3     <= next3;
      phase      <= phase + 8'd1;
      pending    <= {pending[0], 1'b0};
      word_valid <= pending[1];

      if (frame_end) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;

        // the first two frames only fill the filter
        if (frames_seen == 2'd2) begin
          word       <= comb3;
          pending[0] <= 1'b1;
        end else begin
          frames_seen <= frames_seen + 2'd1;
        end
      end
    end

endmodule
