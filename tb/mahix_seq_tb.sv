// =============================================================================
// mahix_seq_tb.sv  self-checking sequencer testbench against the loop model
// =============================================================================

`timescale 1ns / 1ps

module mahix_seq_tb;

  localparam real PERIOD     = 1000.0 / 8.32;
  localparam real HALF       = PERIOD / 2.0;
  localparam int  MAX_CONV   = 64;
  localparam int  MAX_CODES  = 8192;
  localparam int  HOLD_HALFS = 37;
  localparam int  NOTE_LIMIT = 20;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       osr = 1'b0;
  logic       cmp = 1'bx;
  logic       p1, p1e, p2, p2e, rsti, cmrst, c2vi, c2vcm, arst, topen;
  logic       cdvg, cdvcm, cdrst, samp, strobe, frame, rstwin;
  logic [6:0] dacp, dacn;
  logic [2:0] qp, qn, code;

  mahix_seq dut (.*);

  always #(HALF) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Vector file
  // ---------------------------------------------------------------------------

  int conv_m     [MAX_CONV];
  int conv_cycle [MAX_CONV];
  int conv_half  [MAX_CONV];
  int conv_base  [MAX_CONV];
  int codes      [MAX_CODES];
  int conv_count = 0;
  int code_count = 0;

  // Count of characters other than blanks; -1 when one is neither a blank, a
  // digit nor a minus sign, past the first `skip` characters
  function automatic int printed(string text, int skip);
    int count = 0;
    for (int i = 0; i < text.len(); i++) begin
      byte c = text[i];
      if (c == " " || c == "\t" || c == "\n" || c == "\r") continue;
      count++;
      if (i >= skip && c != "-" && (c < "0" || c > "9")) return -1;
    end
    return count;
  endfunction

  task automatic read_vectors(string path);
    int    fd, status, m, cycle, half, value, number;
    string line, word;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open vector file %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      word = "";
      status = $sscanf(line, "%s", word);
      if (status < 1 || word.len() == 0 || word[0] == "#") continue;
      if (word == "conversion") begin
        if (conv_count > 0 && code_count - conv_base[conv_count-1] != conv_m[conv_count-1])
          $fatal(1, "%s:%0d: the conversion before holds too few codes", path, number);
        if (conv_count == MAX_CONV) $fatal(1, "%s:%0d: too many conversions", path, number);
        status = $sscanf(line, "conversion %d %d %d", m, cycle, half);
        if (status != 3 || printed(line, 10) < 0 || (m != 32 && m != 128)
            || cycle < -1 || cycle > m + 1 || half < 0 || half > 15)
          $fatal(1, "%s:%0d: garbled conversion line: %s", path, number, line);
        conv_m[conv_count]     = m;
        conv_cycle[conv_count] = cycle;
        conv_half[conv_count]  = half;
        conv_base[conv_count]  = code_count;
        conv_count++;
      end else begin
        status = $sscanf(line, "%d", value);
        if (status != 1 || printed(line, 0) != 1 || value < 0 || value > 7)
          $fatal(1, "%s:%0d: garbled code line: %s", path, number, line);
        if (conv_count == 0) $fatal(1, "%s:%0d: a code before any conversion", path, number);
        if (code_count - conv_base[conv_count-1] == conv_m[conv_count-1])
          $fatal(1, "%s:%0d: more codes than the conversion's m", path, number);
        if (code_count == MAX_CODES) $fatal(1, "%s:%0d: too many codes", path, number);
        codes[code_count] = value;
        code_count++;
      end
    end
    $fclose(fd);
    if (conv_count == 0) $fatal(1, "%s: no conversions", path);
    if (code_count - conv_base[conv_count-1] != conv_m[conv_count-1])
      $fatal(1, "%s: the last conversion holds too few codes", path);
  endtask

  // ---------------------------------------------------------------------------
  // Reference position
  // ---------------------------------------------------------------------------
  // HELD while rst_n is low, WAITING for the third rising edge after release,
  // RUNNING through cycles 0 to m + 1 of a conversion.

  typedef enum {START, HELD, WAITING, RUNNING} state_t;

  state_t state = START;
  int     released_edges;
  int     conv = -1;
  int     m;
  int     cycle;
  int     half;
  int     held_halves;
  logic [2:0] decided;
  logic       marked;
  bit     ever_released = 1'b0;

  function automatic int model_code(int index, int n);
    if (index < 0 || index >= conv_count || n < 1 || n > conv_m[index]) return -1;
    return codes[conv_base[index] + n - 1];
  endfunction

  // Model decision of the counted cycle now running, -1 outside one
  function automatic int current_code();
    if (state != RUNNING || cycle < 2) return -1;
    return model_code(conv, cycle - 1);
  endfunction

  always @(negedge rst_n) begin
    state       = HELD;
    held_halves = 0;
    decided     = 3'd0;
    marked      = 1'b0;
  end

  always @(posedge rst_n)
    if (state == HELD) begin
      state          = WAITING;
      released_edges = 0;
      ever_released  = 1'b1;
    end

  task automatic start_conversion();
    conv++;
    m     = osr ? 128 : 32;
    cycle = 0;
    half  = 0;
    if (conv < conv_count && conv_m[conv] != m)
      $fatal(1, "conversion %0d: OSR pin gives %0d, the vectors %0d", conv, m, conv_m[conv]);
  endtask

  always @(posedge clk) begin
    case (state)
      WAITING: begin
        released_edges++;
        if (released_edges == 3) begin
          state = RUNNING;
          start_conversion();
        end
      end
      RUNNING: begin
        half++;
        if (half == 16) begin
          marked = 1'b0;
          if (cycle >= 2) begin
            decided = model_code(conv, cycle - 1);
            marked  = cycle == 2;
          end
          if (cycle == m + 1) start_conversion();
          else begin
            cycle++;
            half = 0;
          end
        end
      end
      HELD: held_halves++;
      default: ;
    endcase
    stimulus();
  end

  always @(negedge clk) begin
    if (state == RUNNING) half++;
    if (state == HELD) held_halves++;
    stimulus();
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Away from the clock edges, rst_n and OSR change at 0.4 and 0.3 of a half
  // tick. The OSR pin is moved within a conversion and during reset, and must
  // be read only as a conversion's reset begins.

  function automatic logic next_osr();
    if (conv + 1 < conv_count) return conv_m[conv+1] == 128;
    return 1'b0;
  endfunction

  task automatic stimulus();
    case (state)
      RUNNING: begin
        if (conv >= conv_count && cycle == 2 && half == 0) finish_run();
        if (cycle == 0 && half == 3) fork #(0.3 * HALF) osr = ~osr; join_none
        if (cycle == 3 && half == 5) fork #(0.3 * HALF) osr = next_osr(); join_none
        if (conv < conv_count && cycle == conv_cycle[conv] && half == conv_half[conv])
          fork #(0.4 * HALF) rst_n = 1'b0; join_none
      end
      HELD: begin
        if (held_halves == 2) fork #(0.3 * HALF) osr = ~next_osr(); join_none
        if (held_halves == 10) fork #(0.3 * HALF) osr = next_osr(); join_none
        if (held_halves == HOLD_HALFS) fork #(0.4 * HALF) rst_n = 1'b1; join_none
      end
      default: ;
    endcase
  endtask

  // Comparator: decides at the strobe's rising edge from the trial code on qp,
  // holds through the falling edge that reads it, then goes unknown.
  always @(posedge strobe) begin
    logic [2:0] trial;
    int         decision;
    trial    = qp;
    decision = current_code();
    #3;
    if (decision < 0 || $isunknown(trial)) cmp = 1'bx;
    else cmp = trial > decision;
  end

  always @(negedge strobe) begin
    #2;
    cmp = 1'bx;
  end

  // ---------------------------------------------------------------------------
  // Expected levels
  // ---------------------------------------------------------------------------

  typedef struct packed {
    logic       p1, p1e, p2, p2e, rsti, cmrst, c2vi, c2vcm, arst, topen;
    logic       cdvg, cdvcm, cdrst, samp, strobe, frame, rstwin;
    logic [6:0] dacp, dacn;
    logic [2:0] qp, qn, code;
  } expect_t;

  // High from half tick `from` up to, not including, half tick `to`
  function automatic logic held_from(int at, int from, int to);
    return at >= from && at < to;
  endfunction

  function automatic logic [6:0] thermometer(logic [2:0] value);
    logic [6:0] bits;
    for (int j = 0; j < 7; j++) bits[j] = j < value;
    return bits;
  endfunction

  // SAR register on the bottom plates at a half tick of ph1
  function automatic logic [2:0] sar_code(int at, logic [2:0] decision);
    if (at < 11) return 3'b100;
    if (at < 13) return {decision[2], 2'b10};
    if (at < 15) return {decision[2:1], 1'b1};
    return decision;
  endfunction

  function automatic expect_t expected();
    expect_t e;
    logic    counted, first, resetting, ph1, ph2, early2, sar_on;
    int      decision;

    // reset levels
    e        = '0;
    e.p1e    = 1'b1;
    e.rsti   = 1'b1;
    e.cmrst  = 1'b1;
    e.c2vcm  = 1'b1;
    e.arst   = 1'b1;
    e.cdvcm  = 1'b1;
    e.cdrst  = 1'b1;
    e.rstwin = 1'b1;
    e.code   = decided;
    if (state != RUNNING) return e;

    resetting = cycle < 2;
    first     = cycle == 2;
    counted   = cycle > 2;
    ph2       = held_from(half, 1, 8);
    ph1       = held_from(half, 9, 16);
    early2    = held_from(half, 1, 7);
    e.p1      = ph1;
    e.p2      = ph2;
    e.samp    = ph2;
    e.frame   = marked;
    if (resetting) return e;

    // first and counted cycles
    e.rstwin = 1'b0;
    e.cmrst  = 1'b0;
    e.cdrst  = 1'b0;
    e.c2vi   = ph2;
    e.c2vcm  = ph1;
    e.arst   = ph1;
    e.topen  = early2;
    e.cdvg   = early2;
    e.cdvcm  = ph1;
    e.strobe = half == 10 || half == 12 || half == 14;
    decision = current_code();
    sar_on   = ph1 || (counted && half == 0);
    if (sar_on) begin
      e.qp = half == 0 ? decided : sar_code(half, decision[2:0]);
      e.qn = ~e.qp;
    end
    if (first) begin
      e.p1e  = held_from(half, 0, 15);
      e.rsti = held_from(half, 0, 8);
    end else begin
      e.p1e  = held_from(half, 9, 15);
      e.p2e  = early2;
      e.rsti = 1'b0;
      if (ph2) begin
        e.dacp = thermometer(decided);
        e.dacn = ~thermometer(decided);
      end
    end
    return e;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks, one half tick after each edge less 1 ns
  // ---------------------------------------------------------------------------

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int decisions = 0;
  int notes = 0;

  task automatic compare(string name, logic [6:0] actual, logic [6:0] wanted);
    if (ever_released && $isunknown(actual)) unknown_outputs++;
    if (actual !== wanted) begin
      failures++;
      if (notes < NOTE_LIMIT) begin
        notes++;
        $display("mismatch at %0.1f ns, conversion %0d cycle %0d half %0d (%s): %s is %b, expected %b",
                 $realtime, conv, cycle, half, state.name(), name, actual, wanted);
      end
    end
  endtask

  always @(clk) begin
    #(HALF - 1.0);
    if (state != START) begin
      expect_t e;
      e = expected();
      checks++;
      if (state == RUNNING && cycle > 2 && half == 15) decisions++;
      compare("p1", p1, e.p1);
      compare("p1e", p1e, e.p1e);
      compare("p2", p2, e.p2);
      compare("p2e", p2e, e.p2e);
      compare("rsti", rsti, e.rsti);
      compare("cmrst", cmrst, e.cmrst);
      compare("dacp", dacp, e.dacp);
      compare("dacn", dacn, e.dacn);
      compare("c2vi", c2vi, e.c2vi);
      compare("c2vcm", c2vcm, e.c2vcm);
      compare("arst", arst, e.arst);
      compare("topen", topen, e.topen);
      compare("cdvg", cdvg, e.cdvg);
      compare("cdvcm", cdvcm, e.cdvcm);
      compare("cdrst", cdrst, e.cdrst);
      compare("samp", samp, e.samp);
      compare("qp", qp, e.qp);
      compare("qn", qn, e.qn);
      compare("strobe", strobe, e.strobe);
      compare("code", code, e.code);
      compare("frame", frame, e.frame);
      compare("rstwin", rstwin, e.rstwin);
    end
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  task automatic finish_run();
    $display("%0d conversions, %0d half ticks checked, %0d decisions against the model",
             conv, checks, decisions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  initial begin
    string path;
    real   limit;
    if (!$value$plusargs("vectors=%s", path)) path = "seq_vectors.txt";
    read_vectors(path);

    // Simulated-time guard: every conversion, its reset hold and slack
    limit = 10.0 * PERIOD * 8.0;
    for (int i = 0; i < conv_count; i++) limit += (conv_m[i] + 4) * 8.0 * PERIOD;
    limit += conv_count * (HOLD_HALFS + 8) * HALF;

    #(0.4 * HALF) rst_n = 1'b0;
    #(limit);
    $fatal(1, "the run did not end within %0.0f ns", limit);
  end

endmodule
