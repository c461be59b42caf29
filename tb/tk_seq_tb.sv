// ------------------------------------------------------------------------------
// tk_seq_tb.sv   Self-checking bench of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module tk_seq_tb;

  localparam logic [1:0] BOOT      = 2'd0;
  localparam logic [1:0] ENROL     = 2'd1;
  localparam logic [1:0] RAW       = 2'd2;
  localparam int         RUN_LIMIT = 20000;    // cycles; a boot takes about 6000
  localparam int         ALL_LIMIT = 400000;   // cycles for the whole bench

  // ----------------------------------------------------------------------------
  // Device and stub
  // ----------------------------------------------------------------------------

  logic         clk     = 1'b0;
  logic         rst_n   = 1'b0;
  logic         start   = 1'b0;
  logic [1:0]   mode    = BOOT;
  logic         lock    = 1'b0;
  logic [3:0]   raw_row = 4'd0;
  logic [255:0] mask_i  = '0;
  logic [255:0] key_o, mask_o;
  logic         ready, busy, err;
  logic [3:0]   row;
  logic         p1, pre_n, wle, sae;
  logic [1:0]   col;
  logic         col_en;
  logic [3:0]   q;
  logic         rdy;

  tk_seq dut (.*);

  tk_seq_stub stub (
    .p1    (p1),
    .pre_n (pre_n),
    .wle   (wle),
    .sae   (sae),
    .row   (row),
    .col     (col),
    .col_en  (col_en),
    .rdy     (rdy),
    .q     (q)
  );

  always #5 clk = ~clk;

  int           failures = 0;
  int           checked  = 0;
  int           seed     = 5;
  int           cycles   = 0;
  int           histogram [16];
  logic [255:0] enrolled;
  logic [255:0] file_vote, file_dark;

  always @(posedge clk) begin
    cycles++;
    if (cycles > ALL_LIMIT) begin
      fail("bench cycle limit reached");
      finish();
    end
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.2f ns: %s", $realtime, what);
  endtask

  task automatic expect_bit(input logic got, input logic want, input string what, input int index);
    checked++;
    if (got !== want)
      fail($sformatf("%s[%0d] is %b, expected %b", what, index, got, want));
  endtask

  task automatic expect_zero(input logic [255:0] value, input string what);
    for (int i = 0; i < 256; i++)
      expect_bit(value[i], 1'b0, what, i);
  endtask

  task automatic expect_idle(input string when);
    if ({p1, pre_n, wle, sae, col_en, busy} !== 6'b010000)
      fail($sformatf("%s: p1 %b pre_n %b wle %b sae %b col_en %b busy %b, not idle",
                     when, p1, pre_n, wle, sae, col_en, busy));
  endtask

  function automatic logic [255:0] random_mask();
    logic [255:0] value;
    for (int i = 0; i < 8; i++)
      value[32*i +: 32] = $random(seed);
    return value;
  endfunction

  // inputs change on the falling edge, away from the sampling edge
  task automatic pulse_start(input logic [1:0] run_mode, input logic [3:0] run_row);
    @(negedge clk);
    mode    = run_mode;
    raw_row = run_row;
    start   = 1'b1;
    @(negedge clk);
    start   = 1'b0;
  endtask

  task automatic wait_done(input string what);
    int n;
    n = 0;
    while (!(ready === 1'b1 || err === 1'b1) && n < RUN_LIMIT) begin
      @(posedge clk);
      n++;
    end
    if (n >= RUN_LIMIT)
      fail({what, ": run did not finish"});
    #1;
  endtask

  task automatic run(input logic [1:0] run_mode, input logic [3:0] run_row, input string what);
    stub.clear();
    stub.mode = run_mode;
    pulse_start(run_mode, run_row);
    wait_done(what);
    if (ready !== 1'b1 || err !== 1'b0 || busy !== 1'b0)
      fail($sformatf("%s: ready %b err %b busy %b", what, ready, err, busy));
    expect_idle(what);
  endtask

  task automatic run_refused(input logic [1:0] run_mode, input string what);
    int rises;
    rises = stub.p1_rises;
    pulse_start(run_mode, 4'd3);
    repeat (4) @(posedge clk);
    #1;
    if (err !== 1'b1 || busy !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: err %b busy %b ready %b", what, err, busy, ready));
    if (stub.p1_rises != rises)
      fail({what, ": the row was powered"});
    expect_idle(what);
    expect_zero(key_o, {what, " key_o"});
    expect_zero(mask_o, {what, " mask_o"});
  endtask

  // ready and the result hold until the next rising edge of start
  task automatic expect_held(input string what);
    logic [255:0] key, mask;
    int           rises;
    key   = key_o;
    mask  = mask_o;
    rises = stub.p1_rises;
    repeat (20) @(posedge clk);
    #1;
    if (ready !== 1'b1 || busy !== 1'b0 || key_o !== key || mask_o !== mask)
      fail({what, ": result not held"});
    if (stub.p1_rises != rises)
      fail({what, ": a row was powered after ready"});
  endtask

  // ----------------------------------------------------------------------------
  // Expected results
  // ----------------------------------------------------------------------------

  // vote and dark cells of the file's draws, which must give its mask and key
  task automatic count_file();
    int enrol_ones, boot_ones;
    for (int i = 0; i < 256; i++) begin
      enrol_ones = 0;
      boot_ones  = 0;
      for (int k = 0; k < 15; k++) begin
        enrol_ones += stub.enrol_draw[k][i];
        boot_ones  += stub.boot_draw[k][i];
      end
      file_dark[i] = enrol_ones >= 2 && enrol_ones <= 13;
      file_vote[i] = boot_ones >= 8;
    end
    if (stub.mask_file !== file_dark)
      fail("the file's mask is not the dark cells of its enrol draws");
    if (stub.key_file !== (file_vote & ~stub.mask_file))
      fail("the file's key is not the vote of its boot draws with its mask");
  endtask

  // Each bit is checked against the count of the bits that the stub
  // delivered and against the file. from_file compares key_o with the
  // file's own key, for a boot with the enrolled mask.
  task automatic check_voted(input logic [1:0] run_mode, input logic [255:0] mask, input string what,
                             input bit from_file = 1'b0);
    int  ones;
    bit  voted, dark;
    for (int i = 0; i < 256; i++) begin
      ones = stub.ones[i];
      if (stub.reads[i] != 15)
        fail($sformatf("%s: cell %0d read %0d times", what, i, stub.reads[i]));
      histogram[ones]++;
      voted = ones >= 8;
      dark  = ones >= 2 && ones <= 13;
      if (run_mode == BOOT) begin
        expect_bit(key_o[i], voted && !mask[i], {what, " key_o"}, i);
        expect_bit(key_o[i], file_vote[i] && !mask[i], {what, " key_o against the file's vote"}, i);
        if (from_file)
          expect_bit(key_o[i], stub.key_file[i], {what, " key_o against the file's key"}, i);
        expect_bit(mask_o[i], 1'b0, {what, " mask_o"}, i);
      end else begin
        expect_bit(key_o[i], 1'b0, {what, " key_o"}, i);
        expect_bit(mask_o[i], dark, {what, " mask_o"}, i);
        expect_bit(mask_o[i], stub.mask_file[i], {what, " mask_o against the file's mask"}, i);
      end
    end
    if (stub.evaluations != 240)
      fail($sformatf("%s: %0d evaluations", what, stub.evaluations));
  endtask

  task automatic check_raw(input logic [3:0] run_row, input string what);
    for (int i = 0; i < 256; i++) begin
      if (i / 16 == run_row) begin
        if (stub.reads[i] != 1)
          fail($sformatf("%s: cell %0d read %0d times", what, i, stub.reads[i]));
        expect_bit(key_o[i], stub.last[i], {what, " key_o"}, i);
        expect_bit(key_o[i], stub.boot_draw[0][i], {what, " key_o against boot draw 0"}, i);
      end else begin
        expect_bit(key_o[i], 1'b0, {what, " key_o"}, i);
      end
      expect_bit(mask_o[i], 1'b0, {what, " mask_o"}, i);
    end
    if (stub.evaluations != 1)
      fail($sformatf("%s: %0d evaluations", what, stub.evaluations));
  endtask

  task automatic finish();
    $display("checked_bits %0d", checked);
    $display("vote histogram (cells by ones out of 15):");
    for (int n = 0; n < 16; n++)
      $display("  %2d ones: %0d", n, histogram[n]);
    $display("worst row cycle %0.1f ns", stub.worst_cycle);
    $display("stub failures %0d", stub.failures);
    $display("failures = %0d", failures + stub.failures);
    $display("bench complete");
    $finish;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    string path;
    int    rises, start_time, abort_time;
    bit    loaded;

    for (int n = 0; n < 16; n++)
      histogram[n] = 0;
    if (!$value$plusargs("responses=%s", path))
      path = "tests/cases/seq_responses.txt";
    stub.load(path, loaded);
    if (!loaded)
      finish();
    count_file();

    // reset
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    expect_idle("after reset");
    if ({ready, err} !== 2'b00)
      fail("ready or err set after reset");
    expect_zero(key_o, "reset key_o");
    expect_zero(mask_o, "reset mask_o");

    // enrolment, then boot with the enrolled mask
    run(ENROL, 4'd0, "enrol");
    check_voted(ENROL, '0, "enrol");
    expect_held("enrol");
    enrolled = mask_o;

    mask_i = enrolled;
    run(BOOT, 4'd0, "boot");
    check_voted(BOOT, mask_i, "boot", 1'b1);
    expect_held("boot");

    // raw after boot leaves no boot bits
    run(RAW, 4'd5, "raw after boot");
    check_raw(4'd5, "raw after boot");
    expect_held("raw after boot");

    // boot with an arbitrary mask
    mask_i = random_mask();
    run(BOOT, 4'd0, "boot, random mask");
    check_voted(BOOT, mask_i, "boot, random mask");

    // raw starts back to back
    for (int r = 15; r >= 0; r -= 5) begin
      run(RAW, r[3:0], $sformatf("raw row %0d", r));
      check_raw(r[3:0], $sformatf("raw row %0d", r));
    end

    // start while busy is ignored
    mask_i = enrolled;
    stub.clear();
    stub.mode = BOOT;
    pulse_start(BOOT, 4'd0);
    repeat (1500) @(posedge clk);
    pulse_start(RAW, 4'd9);
    repeat (1500) @(posedge clk);
    pulse_start(ENROL, 4'd0);
    mode = RAW;
    wait_done("start while busy");
    if (ready !== 1'b1 || err !== 1'b0)
      fail("start while busy: run did not complete");
    check_voted(BOOT, mask_i, "start while busy", 1'b1);

    // start held high across the end of an enrolment and of a boot
    stub.clear();
    stub.mode = ENROL;
    @(negedge clk);
    mode  = ENROL;
    start = 1'b1;
    @(negedge clk);
    if (busy !== 1'b1 || ready !== 1'b0)
      fail("enrol, start held: no run began");
    wait_done("enrol, start held");
    check_voted(ENROL, '0, "enrol, start held");
    expect_held("enrol, start held");

    mask_i = enrolled;
    stub.clear();
    stub.mode = BOOT;
    @(negedge clk);
    start = 1'b0;
    mode  = BOOT;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    if (busy !== 1'b1 || ready !== 1'b0)
      fail("second rising edge of start: no run began");
    wait_done("boot, start held");
    check_voted(BOOT, mask_i, "boot, start held", 1'b1);
    expect_held("boot, start held");

    // start held high through rst_n begins exactly one run
    @(negedge clk);
    mode    = RAW;
    raw_row = 4'd11;
    stub.clear();
    stub.mode = RAW;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (busy !== 1'b1)
      fail("start held through rst_n: no run began");
    wait_done("start held through rst_n");
    check_raw(4'd11, "start held through rst_n");
    expect_held("start held through rst_n");
    @(negedge clk);
    start = 1'b0;

    // rst_n during an enrolment, then a clean restart
    stub.clear();
    stub.mode = ENROL;
    pulse_start(ENROL, 4'd0);
    wait (row == 4'd3);
    repeat (37) @(posedge clk);
    #3;
    stub.abort_ok = 1'b1;
    rst_n = 1'b0;
    #1;
    expect_idle("rst_n during a run");
    if ({ready, err, row, col} !== 8'd0)
      fail("rst_n during a run: ready, err, row or col not cleared");
    expect_zero(key_o, "rst_n key_o");
    expect_zero(mask_o, "rst_n mask_o");
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    stub.abort_ok = 1'b0;
    run(ENROL, 4'd0, "enrol after rst_n");
    check_voted(ENROL, '0, "enrol after rst_n");

    // watchdog in the middle of a boot
    stub.clear();
    stub.mode = BOOT;
    pulse_start(BOOT, 4'd0);
    wait (row == 4'd2);
    @(negedge p1);
    stub.never_ready = 1'b1;
    stub.abort_ok    = 1'b1;
    @(posedge p1);
    start_time = cycles;
    wait_done("watchdog");
    abort_time = cycles - start_time;
    if (err !== 1'b1 || ready !== 1'b0 || busy !== 1'b0)
      fail($sformatf("watchdog: err %b ready %b busy %b", err, ready, busy));
    if (abort_time < 26 || abort_time > 28)
      fail($sformatf("watchdog: abort %0d cycles after p1 rose", abort_time));
    expect_idle("watchdog");
    expect_zero(key_o, "watchdog key_o");
    expect_zero(mask_o, "watchdog mask_o");
    stub.never_ready = 1'b0;
    stub.abort_ok    = 1'b0;
    run(RAW, 4'd2, "raw after watchdog");
    check_raw(4'd2, "raw after watchdog");

    // rdy at the edge of the watchdog window still passes
    stub.rdy_delay = 235.0;
    run(RAW, 4'd4, "late rdy");
    check_raw(4'd4, "late rdy");
    stub.rdy_delay = 0.0;

    // lock refuses raw and enrol, not boot
    run(RAW, 4'd7, "raw before lock");
    check_raw(4'd7, "raw before lock");
    lock = 1'b1;
    run_refused(RAW, "raw under lock");
    lock = 1'b0;
    run(ENROL, 4'd0, "enrol before lock");
    lock = 1'b1;
    run_refused(ENROL, "enrol under lock");
    run(BOOT, 4'd0, "boot under lock");
    check_voted(BOOT, mask_i, "boot under lock", 1'b1);
    run_refused(RAW, "raw under lock after boot");
    lock = 1'b0;

    // mode 3 is refused
    run_refused(2'd3, "mode 3");
    run(RAW, 4'd1, "raw after refusal");
    check_raw(4'd1, "raw after refusal");

    finish();
  end

endmodule
