// Self-checking bench of rtl/sinc3.sv on one stored case
`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime HALF_PERIOD = 195.3125ns;
  localparam realtime DOUT_DELAY = 20ns;
  localparam int FILL_FRAMES = 3;
  localparam int MAX_FULL_SCALE = 256 ** 3;
  localparam int PRE_ROLL = FILL_FRAMES * 128 + 64;

  // Falling edges from a pin's change to the first bit counted, and from a word's last bit to
  // its strobe, as the datasheet gives them
  localparam int RESET_START = 3;
  localparam int OSR_START = 4;
  localparam int PD_START = 67;
  localparam int STROBE_DELAY = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic [1:0]  osr = 2'b00;
  logic        bit_in = 1'bx;
  logic [24:0] word;
  logic        word_valid;

  sinc3 dut (.clk, .rst_n, .pd, .osr, .bit_in, .word, .word_valid);

  always #HALF_PERIOD clk = ~clk;

  // the case: bits and the mode pins of each cycle
  bit stream[$];
  bit pd_at[$];
  bit [1:0] code_at[$];
  bit first_pd = 1'b0;
  bit [1:0] first_code = 2'b00;
  int expected[$];

  // what each edge should show
  bit held[$];
  bit filling[$];
  int due[$];
  int due_ratio[$];
  int words_due = 0;
  int constant_bits = -1;

  bit released = 1'b0;
  int failures = 0;
  int powerdown_words = 0;
  int unknown_outputs = 0;
  int words_checked = 0;

  function automatic int ratio_of(bit [1:0] code);
    case (code)
      2'b01:   return 64;
      2'b10:   return 256;
      default: return 128;
    endcase
  endfunction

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

  // "osr 01" or "pd 1": the keyword, spaces, exactly that many binary digits, nothing after;
  // -1 for a line of another kind
  function automatic int read_setting(string line, string name, int digits);
    int i = name.len();
    int value = 0;
    if (line.len() <= i || line.substr(0, i - 1) != name || !is_space(line[i])) return -1;
    while (i < line.len() && is_space(line[i])) i++;
    repeat (digits) begin
      if (i >= line.len() || (line[i] != "0" && line[i] != "1"))
        $fatal(1, "garbled setting line: %s", line);
      value = 2 * value + (line[i] - "0");
      i++;
    end
    for (; i < line.len(); i++)
      if (!is_space(line[i])) $fatal(1, "garbled setting line: %s", line);
    return value;
  endfunction

  task automatic read_stream();
    string line;
    int value;
    bit pd_now = 1'b0;
    bit [1:0] code_now = 2'b00;
    int fd = open_case("bits");
    while ($fgets(line, fd)) begin
      if (line[0] == "#" || is_blank(line)) continue;
      value = read_setting(line, "pd", 1);
      if (value >= 0) begin
        pd_now = value[0];
        if (stream.size() == 0) first_pd = pd_now;
        continue;
      end
      value = read_setting(line, "osr", 2);
      if (value >= 0) begin
        code_now = value[1:0];
        if (stream.size() == 0) first_code = code_now;
        continue;
      end
      for (int i = 0; i < line.len(); i++)
        case (line[i])
          "0", "1": begin
            stream.push_back(line[i] == "1");
            pd_at.push_back(pd_now);
            code_at.push_back(code_now);
          end
          "\r", "\n": ;
          default: $fatal(1, "garbled stream line: %s", line);
        endcase
    end
    $fclose(fd);
    if (stream.size() == 0) $fatal(1, "the stream holds no bit");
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
      if (value > MAX_FULL_SCALE) $fatal(1, "word %0d is beyond full scale", value);
      expected.push_back(value);
    end
    $fclose(fd);
  endtask

  // pins of a cycle; they hold their first values before the stream and their last after it
  function automatic bit pd_pin(int k);
    if (k < 0) return first_pd;
    return pd_at[k < stream.size() ? k : stream.size() - 1];
  endfunction

  function automatic bit [1:0] code_pin(int k);
    if (k < 0) return first_code;
    return code_at[k < stream.size() ? k : stream.size() - 1];
  endfunction

  // expected strobes
  // The filter is held at edge k while pd was high at a cycle from k - PD_START + 1 to k - 2,
  // or when the code seen (two cycles late) differs from the one in use (three cycles late).
  // A word completes at every whole frame from the third after a restart and is strobed
  // STROBE_DELAY edges later, unless the filter is held in between.
  task automatic plan_edges();
    int edges = stream.size() + STROBE_DELAY;
    int last_high = first_pd ? -1 : -PD_START;
    int counted = 0;
    int ratio = 128;
    int completed[$];
    int completed_ratio[$];
    bit loaded = 1'b0;
    int ones = 0;

    for (int k = 0; k < edges; k++) begin
      if (pd_pin(k - 2)) last_high = k - 2;
      held.push_back(k - last_high < PD_START
                     || code_pin(k - OSR_START + 2) != code_pin(k - OSR_START + 1));
      due.push_back(-1);
      due_ratio.push_back(0);
    end

    for (int k = 0; k < edges; k++) begin
      if (held[k]) begin
        counted = 0;
        loaded = 1'b0;
      end else begin
        if (counted == 0) ratio = ratio_of(code_pin(k - OSR_START + 1));
        counted++;
        if (counted % ratio == 0 && counted >= FILL_FRAMES * ratio) begin
          loaded = 1'b1;
          if (k < stream.size()) begin
            completed.push_back(k);
            completed_ratio.push_back(ratio);
          end
        end
      end
      filling.push_back(!loaded);
    end

    foreach (completed[i])
      if (!held[completed[i] + 1] && !held[completed[i] + 2]) begin
        due[completed[i] + STROBE_DELAY] = words_due++;
        due_ratio[completed[i] + STROBE_DELAY] = completed_ratio[i];
      end

    counted -= STROBE_DELAY;
    if (held[edges - 1] || held[edges - 2] || counted < FILL_FRAMES * ratio
        || counted % ratio != 0)
      $fatal(1, "the stream does not end on a whole frame, three or more after its last restart");
    if (expected.size() != words_due)
      $fatal(1, "%0d words stored for %0d due", expected.size(), words_due);

    foreach (stream[k]) ones += stream[k];
    if (ones == 0) constant_bits = 0;
    else if (ones == stream.size()) constant_bits = 1;
  endtask

  // outputs after edge k
  // A strobe counts as built from power-down bits when any bit of its word's window, which
  // ends STROBE_DELAY bits before it, was taken while pd was high or in the PD_START - 1
  // cycles after. Each frame up to a due strobe counts as one failure at most, whatever went
  // wrong in it, and so does each strobe out of place.
  bit frame_wrong = 1'b0;

  function automatic bit from_powerdown(int k);
    int newest = k - STROBE_DELAY;
    int oldest = newest - FILL_FRAMES * ratio_of(code_pin(k - OSR_START + 1)) + 1;
    for (int i = newest; i > oldest - PD_START; i--)
      if (pd_pin(i)) return 1'b1;
    return 1'b0;
  endfunction

  task automatic check_outputs(int k);
    int index = k < 0 ? -1 : due[k];
    int wanted;

    if (word_valid === 1'b1 && k >= 0 && from_powerdown(k)) begin
      $display("after bit %0d: word %0d flagged valid, built from power-down bits", k, word);
      powerdown_words++;
      frame_wrong = 1'b1;
    end

    if (index < 0) begin
      if (word_valid !== 1'b0 || ((k < 0 || filling[k]) && word !== '0)) begin
        if (!frame_wrong)
          $display("after bit %0d: strobe %b, word %0d out of place", k, word_valid, word);
        frame_wrong = 1'b1;
      end
      if (word_valid !== 1'b0) begin
        failures++;
        frame_wrong = 1'b0;
      end
      return;
    end

    wanted = expected[index];
    if (constant_bits >= 0) wanted = constant_bits * due_ratio[k] ** 3;
    if (word_valid !== 1'b1 || word !== 25'(expected[index]) || word !== 25'(wanted)) begin
      $display("word %0d: read %0d (strobe %b), stored %0d", index, word, word_valid,
               expected[index]);
      frame_wrong = 1'b1;
    end
    words_checked++;
    failures += frame_wrong;
    frame_wrong = 1'b0;
  endtask

  // one run from reset
  // bit_in stays unknown until the decimator takes its first bit, so that a bit taken early
  // shows as an unknown output. Past the stream's end bit_in reads 0 until the last strobe.
  task automatic drive(int k, bit case_pins);
    bit_in = k < stream.size() ? stream[k] : 1'b0;
    if (case_pins) begin
      pd = pd_pin(k);
      osr = code_pin(k);
    end
  endtask

  task automatic feed(int count, bit check);
    repeat (RESET_START - 1) @(negedge clk);
    for (int k = 0; k < count; k++) begin
      @(posedge clk);
      if (check) check_outputs(k - 1);
      #DOUT_DELAY drive(check ? k : k % stream.size(), check);
    end
    @(posedge clk);
    if (check) begin
      check_outputs(count - 1);
      failures += frame_wrong;
    end
  endtask

  // reset test
  // We test the XOR of all output bits for x, because Icarus 13 takes an if on $isunknown of
  // the concatenated output nets as true even when every bit is known.
  always @(clk)
    if (released) begin
      #1ns;
      if (^{word, word_valid} === 1'bx) unknown_outputs++;
    end

  // The case is checked after a second reset, asserted in the middle of a clock phase, so
  // every register must also clear from a state that a stream has left.
  initial begin
    read_stream();
    read_words();
    plan_edges();
    pd = first_pd;
    osr = first_code;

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
    feed(stream.size() + STROBE_DELAY, 1'b1);

    $display("checked %0d words, %0d failing, %0d on power-down bits, %0d unknown outputs",
             words_checked, failures, powerdown_words, unknown_outputs);
    $finish;
  end

endmodule
