// ------------------------------------------------------------------------------
// tk_seq_stub.sv   Behavioural analog stub for the sequencer bench
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module tk_seq_stub #(
  parameter int SEED = 11
) (
  input  logic       p1,
  input  logic       pre_n,
  input  logic       wle,
  input  logic       sae,
  input  logic [3:0] row,
  input  logic [1:0] col,
  input  logic       col_en,
  output logic       rdy,
  output logic [3:0] q
);

  // ----------------------------------------------------------------------------
  // Settings and record
  // ----------------------------------------------------------------------------

  localparam realtime CLEAR_DELAY = 0.5;
  localparam realtime RDY_MIN     = 40.0;
  localparam realtime RDY_SPAN    = 60.0;
  localparam realtime Q_DELAY     = 1.0;
  localparam realtime CYCLE_MAX   = 250.0;
  localparam realtime SETTLE_MIN  = 2.0;
  localparam realtime EPSILON     = 0.01;
  localparam int      EVALUATIONS = 15;

  // responses from the file, cell i at bit i
  logic [255:0] enrol_draw [EVALUATIONS];
  logic [255:0] boot_draw  [EVALUATIONS];
  logic [255:0] mask_file, key_file;

  // mode of the run, set by the bench: 0 boot, 1 enrol, 2 raw
  logic [1:0]   mode = 2'd0;
  int           row_evaluations [16];

  int      seed          = SEED;
  bit      never_ready   = 1'b0;
  bit      abort_ok      = 1'b0;
  realtime rdy_delay     = 0.0;    // fixed delay when above 0

  int      failures      = 0;
  int      evaluations   = 0;
  int      p1_rises      = 0;
  int      ones  [256];
  int      reads [256];
  bit      last  [256];

  logic [15:0] cells;
  logic        wordline;
  int          read_count    = 0;
  int          token         = 0;
  bit          powered       = 1'b0;
  realtime     p1_fell       = -1.0e6;
  realtime     pre_fell      = -1.0e6;
  realtime     pre_rose      = -1.0e6;
  realtime     reset_start   = 0.0;
  realtime     last_delay    = 0.0;
  realtime     worst_cycle   = 0.0;
  realtime     selected_at   = -1.0e6;
  realtime     deselected_at = -1.0e6;
  bit          opened        = 1'b0;

  // the bit lines hold their split from the wordline's opening to p1 falling
  assign wordline = rdy & wle;

  always @(posedge wordline)
    opened = 1'b1;

  initial begin
    rdy = 1'b0;
    q   = 4'd0;
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.2f ns: %s", $realtime, what);
  endtask

  function automatic real uniform();
    return real'($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  // 64 hex digits, most significant first
  task automatic parse_word(input string digits, output logic [255:0] value, output bit ok);
    byte        character;
    logic [3:0] digit;
    value = '0;
    ok    = digits.len() == 64;
    for (int i = 0; i < digits.len() && ok; i++) begin
      character = digits[i];
      if (character >= "0" && character <= "9")
        digit = character - "0";
      else if (character >= "a" && character <= "f")
        digit = character - "a" + 10;
      else if (character >= "A" && character <= "F")
        digit = character - "A" + 10;
      else
        ok = 1'b0;
      value = {value[251:0], digit};
    end
  endtask

  // Every draw line, the mask and the key must appear exactly once, so a
  // short or garbled file can never pass.
  task automatic load(input string path, output bit ok);
    int           fd, number, evaluation, fields;
    string        line, word, digits, extra;
    logic [255:0] value;
    bit           parsed;
    int           enrol_seen [EVALUATIONS];
    int           boot_seen  [EVALUATIONS];
    int           mask_seen, key_seen;

    ok = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail({"cannot open ", path});
      return;
    end

    for (int k = 0; k < EVALUATIONS; k++) begin
      enrol_seen[k] = 0;
      boot_seen[k]  = 0;
    end
    mask_seen = 0;
    key_seen  = 0;
    number    = 0;

    while ($fgets(line, fd) != 0) begin
      number++;
      if (line[0] == "#" || $sscanf(line, "%s", word) != 1)
        continue;
      parsed = 1'b0;
      if (word == "enrol" || word == "boot") begin
        fields = $sscanf(line, "%s %d %s %s", word, evaluation, digits, extra);
        if (fields == 3 && evaluation >= 0 && evaluation < EVALUATIONS) begin
          parse_word(digits, value, parsed);
          if (word == "enrol") begin
            enrol_draw[evaluation] = value;
            enrol_seen[evaluation]++;
          end else begin
            boot_draw[evaluation] = value;
            boot_seen[evaluation]++;
          end
        end
      end else if (word == "mask" || word == "key") begin
        fields = $sscanf(line, "%s %s %s", word, digits, extra);
        if (fields == 2) begin
          parse_word(digits, value, parsed);
          if (word == "mask") begin
            mask_file = value;
            mask_seen++;
          end else begin
            key_file = value;
            key_seen++;
          end
        end
      end
      if (!parsed) begin
        fail($sformatf("%s line %0d is garbled", path, number));
        $fclose(fd);
        return;
      end
    end
    $fclose(fd);

    ok = 1'b1;
    for (int k = 0; k < EVALUATIONS; k++) begin
      if (enrol_seen[k] != 1 || boot_seen[k] != 1) begin
        fail($sformatf("%s has %0d enrol %0d and %0d boot %0d lines",
                       path, enrol_seen[k], k, boot_seen[k], k));
        ok = 1'b0;
      end
    end
    if (mask_seen != 1 || key_seen != 1) begin
      fail($sformatf("%s has %0d mask and %0d key lines", path, mask_seen, key_seen));
      ok = 1'b0;
    end
  endtask

  task automatic clear();
    for (int i = 0; i < 256; i++) begin
      ones[i]  = 0;
      reads[i] = 0;
      last[i]  = 1'b0;
    end
    for (int r = 0; r < 16; r++)
      row_evaluations[r] = 0;
    evaluations = 0;
  endtask

  // ----------------------------------------------------------------------------
  // Power-up and rdy
  // ----------------------------------------------------------------------------

  // the argument copy keeps each pending rdy tied to its own evaluation
  task automatic arm_rdy(input int mine, input realtime delay);
    #(delay);
    if (token == mine && p1 === 1'b1 && !never_ready)
      rdy = 1'b1;
  endtask

  // Evaluation k of a row in a boot or enrolment takes that mode's draw k,
  // and a raw read takes boot draw 0 of its row.
  always @(posedge p1) begin
    realtime      delay;
    int           evaluation;
    logic [255:0] draw;
    p1_rises++;
    token++;
    read_count = 0;
    powered    = 1'b1;

    evaluation = row_evaluations[row];
    row_evaluations[row]++;
    if (mode == 2'd2) begin
      draw = boot_draw[0];
    end else begin
      if (evaluation >= EVALUATIONS) begin
        fail($sformatf("row %0d powered %0d times", row, evaluation + 1));
        evaluation = EVALUATIONS - 1;
      end
      draw = (mode == 2'd1) ? enrol_draw[evaluation] : boot_draw[evaluation];
    end
    cells = draw[16*row +: 16];

    delay      = (rdy_delay > 0.0) ? rdy_delay : RDY_MIN + RDY_SPAN * uniform();
    last_delay = delay;
    fork
      arm_rdy(token, delay);
    join_none

    #(EPSILON);
    if (pre_n !== 1'b1)
      fail("p1 rose with precharge on");
    if ($realtime - p1_fell < 20.0)
      fail($sformatf("p1 low for %0.1f ns only", $realtime - p1_fell));
    if (pre_rose - pre_fell < 10.0 - EPSILON)
      fail($sformatf("precharge on for %0.1f ns only", pre_rose - pre_fell));
    if ($realtime - pre_rose > 10.0 + EPSILON)
      fail("precharge off more than a cycle before p1");
    if (rdy !== 1'b0)
      fail("rdy still high at p1 rise");
  end

  always @(negedge p1) begin
    token++;
    opened      = 1'b0;
    p1_fell     = $realtime;
    reset_start = $realtime;
    if (powered) begin
      if (read_count == 4)
        evaluations++;
      else if (!abort_ok)
        fail($sformatf("evaluation ended after %0d reads", read_count));
    end
    powered = 1'b0;
    #(CLEAR_DELAY);
    if (p1 !== 1'b1)
      rdy = 1'b0;
  end

  always @(negedge pre_n) begin
    pre_fell = $realtime;
    if (!powered)
      reset_start = $realtime;
  end

  always @(posedge pre_n)
    pre_rose = $realtime;

  // ----------------------------------------------------------------------------
  // Sense amplifiers
  // ----------------------------------------------------------------------------

  // the checks wait a moment so that a select on the same edge is seen
  always @(posedge sae) begin
    int      index;
    realtime sae_at;
    sae_at = $realtime;
    #(EPSILON);
    if (!opened)
      fail("sae before the wordline opened");
    if (pre_n !== 1'b1)
      fail("sae with precharge on");
    if (col_en !== 1'b1)
      fail("sae with no column selected");
    if (sae_at - selected_at < SETTLE_MIN)
      fail($sformatf("sae %0.1f ns after the select", sae_at - selected_at));
    if (col !== read_count[1:0] || read_count > 3)
      fail($sformatf("read %0d on column group %0d", read_count, col));
    q = 4'bx;
    #(Q_DELAY);
    for (int j = 0; j < 4; j++) begin
      index        = 16*row + 4*j + col;
      q[j]         = cells[4*j + col];
      ones[index]  += q[j];
      reads[index] += 1;
      last[index]  = q[j];
    end
    read_count++;
    // the row cycle holds only for power-up times inside the stub's range
    if (read_count == 4 && last_delay <= RDY_MIN + RDY_SPAN) begin
      if ($realtime - reset_start > worst_cycle)
        worst_cycle = $realtime - reset_start;
      if ($realtime - reset_start > CYCLE_MAX)
        fail($sformatf("row cycle %0.1f ns", $realtime - reset_start));
    end
  end

  // ----------------------------------------------------------------------------
  // Protocol checks
  // ----------------------------------------------------------------------------

  always @(col) begin
    #(EPSILON);
    if (sae === 1'b1)
      fail("col moved during sae");
    if (col_en === 1'b1)
      fail("col moved with a column selected");
  end

  // ----------------------------------------------------------------------------
  // Column select
  // ----------------------------------------------------------------------------

  // dl floats between reads, so a select must wait for the wordline to close
  // and for the last deselect, or a cell or another column would pull it
  always @(posedge col_en) begin
    selected_at = $realtime;
    #(EPSILON);
    if (wordline === 1'b1)
      fail("column selected with the wordline open");
    if (selected_at - deselected_at < SETTLE_MIN)
      fail($sformatf("select %0.1f ns after the last deselect", selected_at - deselected_at));
  end

  always @(negedge col_en)
    deselected_at = $realtime;

  always @(p1 or col_en) begin
    #(EPSILON);
    if (p1 !== 1'b1 && col_en !== 1'b0)
      fail("column select with p1 low");
  end

  always @(row) begin
    #(EPSILON);
    if (p1 === 1'b1)
      fail("row moved with p1 high");
  end

  always @(p1 or wle) begin
    #(EPSILON);
    if (wle === 1'b1 && p1 !== 1'b1)
      fail("wle high with p1 low");
  end

endmodule
