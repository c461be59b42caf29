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

  real     prob [256];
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

  task automatic load(input string path);
    int    fd, n;
    string line;
    real   value;
    n  = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail({"cannot open ", path});
      return;
    end
    while (!$feof(fd) && n < 256) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%f", value) == 1) begin
        prob[n] = value;
        n++;
      end
    end
    $fclose(fd);
    if (n != 256)
      fail($sformatf("%0d probabilities read from %s", n, path));
  endtask

  task automatic clear();
    for (int i = 0; i < 256; i++) begin
      ones[i]  = 0;
      reads[i] = 0;
      last[i]  = 1'b0;
    end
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

  always @(posedge p1) begin
    realtime delay;
    p1_rises++;
    token++;
    read_count = 0;
    powered    = 1'b1;
    for (int c = 0; c < 16; c++)
      cells[c] = uniform() < prob[16*row + c];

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
