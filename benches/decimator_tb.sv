// Self-checking bench of rtl/sinc3.sv on one stored stream
`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime HALF_PERIOD = 195.3125ns;
  localparam realtime DOUT_DELAY = 20ns;
  localparam int RATIO = 128;
  localparam int FILL_FRAMES = 3;
  localparam int FULL_SCALE = 2 ** 21;
  localparam int PRE_ROLL = FILL_FRAMES * RATIO + RATIO / 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bit_in = 1'bx;
  logic [21:0] word;
  logic        word_valid;

  sinc3 dut (.clk, .rst_n, .bit_in, .word, .word_valid);

  always #HALF_PERIOD clk = ~clk;

  bit stream[$];
  int expected[$];
  int fixed_word = -1;
  bit released = 1'b0;
  int failures = 0;
  int unknown_outputs = 0;
  int words_checked = 0;

  // stored files
  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_blank(string line);
    for (int i = 0; i < line.len(); i++)
      if (!is_space(line[i])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int open_case(string plusarg);
    string path;
    int fd;
    if (!$value$plusargs({plusarg, "=%s"}, path)) $fatal(1, "no +%s=FILE given", plusarg);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "can't open %s", path);
    return fd;
  endfunction

  task automatic read_stream();
    string line;
    int fd = open_case("bits");
    while ($fgets(line, fd)) begin
      if (line[0] == "#" || is_blank(line)) continue;
      for (int i = 0; i < line.len(); i++)
        case (line[i])
          "0": stream.push_back(1'b0);
          "1": stream.push_back(1'b1);
          "\r", "\n": ;
          default: $fatal(1, "garbled stream line: %s", line);
        endcase
    end
    $fclose(fd);

    if (stream.size() % RATIO != 0 || stream.size() < FILL_FRAMES * RATIO)
      $fatal(1, "a stream of %0d bits is not three or more whole frames", stream.size());
  endtask

  task automatic read_words();
    string line;
    int fd = open_case("words");
    int value;
    while ($fgets(line, fd)) begin
      if (line[0] == "#" || is_blank(line)) continue;
      value = 0;
      for (int i = 0; i < line.len(); i++)
        if (line[i] >= "0" && line[i] <= "9") value = 10 * value + (line[i] - "0");
        else if (!is_space(line[i])) $fatal(1, "garbled word line: %s", line);
      if (value > FULL_SCALE) $fatal(1, "word %0d is beyond full scale", value);
      expected.push_back(value);
    end
    $fclose(fd);

    if (expected.size() != stream.size() / RATIO - FILL_FRAMES + 1)
      $fatal(1, "%0d words stored for %0d frames", expected.size(), stream.size() / RATIO);
  endtask

  // fixed words of constant streams
  function automatic void find_fixed_word();
    int ones = 0;
    foreach (stream[i]) ones += stream[i];
    if (ones == 0) fixed_word = 0;
    else if (ones == stream.size()) fixed_word = FULL_SCALE;
  endfunction

  // outputs after a given number of bits
  // Words come on the edge that takes the last bit of a frame, so they are read at the next
  // rising edge. Each frame counts as one failure at most, whether its word is wrong or a
  // strobe or word comes out of place within it.
  bit frame_wrong = 1'b0;

  task automatic check_outputs(int taken);
    int index;
    bit filling = taken < FILL_FRAMES * RATIO;

    if (taken == 0 || taken % RATIO != 0) begin
      if (word_valid !== 1'b0 || (filling && word !== '0)) begin
        if (!frame_wrong)
          $display("after %0d bits: strobe %b, word %0d out of place", taken, word_valid, word);
        frame_wrong = 1'b1;
      end
      return;
    end

    if (filling) begin
      if (word_valid !== 1'b0 || word !== '0) begin
        $display("after %0d bits: strobe %b, word %0d while filling", taken, word_valid, word);
        frame_wrong = 1'b1;
      end
    end else begin
      index = taken / RATIO - FILL_FRAMES;
      if (word_valid !== 1'b1 || word !== 22'(expected[index])
          || (fixed_word >= 0 && word !== 22'(fixed_word))) begin
        $display("word %0d: read %0d (strobe %b), stored %0d", index, word, word_valid,
                 expected[index]);
        frame_wrong = 1'b1;
      end
      words_checked++;
    end

    failures += frame_wrong;
    frame_wrong = 1'b0;
  endtask

  // one run from reset
  // bit_in stays unknown until the decimator takes its first bit, so that a bit taken early
  // shows as an unknown output.
  task automatic feed(int count, bit check);
    repeat (2) @(negedge clk);
    for (int k = 0; k < count; k++) begin
      @(posedge clk);
      if (check) check_outputs(k);
      #DOUT_DELAY bit_in = stream[k % stream.size()];
    end
    @(posedge clk);
    if (check) check_outputs(count);
  endtask

  // reset test
  // We test the XOR of all output bits for x, because Icarus 13 takes an if on $isunknown of
  // the concatenated output nets as true even when every bit is known.
  always @(clk)
    if (released) begin
      #1ns;
      if (^{word, word_valid} === 1'bx) unknown_outputs++;
    end

  // The stream is checked after a second reset, asserted in the middle of a clock phase,
  // so every register must also clear from a state that a stream has left.
  initial begin
    read_stream();
    read_words();
    find_fixed_word();

    repeat (3) @(posedge clk);
    #DOUT_DELAY rst_n = 1'b1;
    released = 1'b1;
    feed(PRE_ROLL, 1'b0);

    #(HALF_PERIOD / 2) rst_n = 1'b0;
    bit_in = 1'bx;
    #1ns;
    if (word !== '0 || word_valid !== 1'b0) begin
      $display("reset in mid-phase left word %0d, strobe %b", word, word_valid);
      failures++;
    end

    repeat (2) @(posedge clk);
    #DOUT_DELAY rst_n = 1'b1;
    feed(stream.size(), 1'b1);

    $display("checked %0d words, %0d failing, %0d unknown outputs", words_checked, failures,
             unknown_outputs);
    $finish;
  end

endmodule
