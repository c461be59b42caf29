// ------------------------------------------------------------------------------
// tk_seq.sv   Evaluation sequencer and majority vote
// ------------------------------------------------------------------------------

module tk_seq (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic [1:0]   mode,
  input  logic         lock,
  input  logic [3:0]   raw_row,
  input  logic [255:0] mask_i,
  output logic [255:0] key_o,
  output logic [255:0] mask_o,
  output logic         ready,
  output logic         busy,
  output logic         err,
  output logic [3:0]   row,
  output logic         p1,
  output logic         pre_n,
  output logic         wle,
  output logic [1:0]   col,
  output logic         col_en,
  output logic         sae,
  input  logic [3:0]   q,
  input  logic         rdy
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam logic [1:0] MODE_BOOT   = 2'd0;
  localparam logic [1:0] MODE_ENROL  = 2'd1;
  localparam logic [1:0] MODE_RAW    = 2'd2;

  localparam logic [3:0] LAST_EVAL   = 4'd14;   // 15 evaluations a row
  localparam logic [3:0] LAST_ROW    = 4'd15;
  localparam logic [3:0] VOTE_ONE    = 4'd8;    // ones >= 8 votes 1
  localparam logic [3:0] DARK_LOW    = 4'd2;    // 2 to 13 ones is dark
  localparam logic [3:0] DARK_HIGH   = 4'd13;

  // rdy may arrive up to 24 cycles after p1 rises and still pass the two
  // synchroniser flops, so the abort comes 26 cycles after the rise (the
  // count is 0 on the first edge after it).
  localparam logic [4:0] WATCHDOG    = 5'd25;

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    WAIT_RDY,
    READ,
    VOTE
  } state_t;

  // ----------------------------------------------------------------------------
  // rdy synchroniser
  // ----------------------------------------------------------------------------

  logic rdy_meta, rdy_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdy_meta <= 1'b0;
      rdy_sync <= 1'b0;
    end else begin
      rdy_meta <= rdy;
      rdy_sync <= rdy_meta;
    end

  // ----------------------------------------------------------------------------
  // Vote of the current row
  // ----------------------------------------------------------------------------

  // ones count of column c in ones[4*c +: 4]
  logic [63:0] ones;
  logic [15:0] voted, dark, last_read;

  always_comb
    for (int c = 0; c < 16; c++) begin
      voted[c]     = ones[4*c +: 4] >= VOTE_ONE;
      dark[c]      = ones[4*c +: 4] >= DARK_LOW && ones[4*c +: 4] <= DARK_HIGH;
      last_read[c] = ones[4*c];
    end

  // mode 3 is refused like a locked mode
  wire refused = (mode == 2'd3) || (lock && mode != MODE_BOOT);

  // ----------------------------------------------------------------------------
  // start edge
  // ----------------------------------------------------------------------------

  // Only a rising edge of start begins a run, so a start held high across
  // ready leaves the result alone. start_last resets low, so a start pulse in
  // the first cycle after rst_n is never lost, and a start held high through
  // rst_n begins one run.
  logic start_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      start_last <= 1'b0;
    else
      start_last <= start;

  wire start_rise = start && !start_last;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  state_t     state;
  logic [1:0] run_mode;
  logic [3:0] evaluation;
  logic [4:0] wait_count;
  logic [2:0] step;
  logic [1:0] read_col;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      run_mode   <= MODE_BOOT;
      evaluation <= '0;
      wait_count <= '0;
      step       <= '0;
      ones       <= '0;
      key_o      <= '0;
      mask_o     <= '0;
      ready      <= 1'b0;
      busy       <= 1'b0;
      err        <= 1'b0;
      row        <= '0;
      p1         <= 1'b0;
      pre_n      <= 1'b1;
      wle        <= 1'b0;
      read_col   <= '0;
      col_en     <= 1'b0;
    end else begin
      case (state)

        // start of a run
        IDLE:
          if (start_rise) begin
            key_o  <= '0;
            mask_o <= '0;
            ones   <= '0;
            ready  <= 1'b0;
            err    <= refused;
            if (!refused) begin
              run_mode   <= mode;
              row        <= (mode == MODE_RAW) ? raw_row : 4'd0;
              evaluation <= '0;
              busy       <= 1'b1;
              pre_n      <= 1'b0;
              state      <= RESET;
            end
          end

        // row in reset, bit lines precharged
        // p1 stays low until the rdy of the last evaluation is seen low, so a
        // stale rdy can never start the reads of the next one.
        RESET:
          if (!rdy_sync) begin
            p1         <= 1'b1;
            pre_n      <= 1'b1;
            wle        <= 1'b1;
            read_col   <= '0;
            wait_count <= '0;
            state      <= WAIT_RDY;
          end

        // power-up, watchdog
        // The wordline closes as the reads begin. The bit lines then hold
        // their full split, and neither the precharge at the end nor a dl
        // share during the reads draws through an open cell.
        WAIT_RDY:
          if (rdy_sync) begin
            step     <= '0;
            wle      <= 1'b0;
            state    <= READ;
          end else if (wait_count == WATCHDOG) begin
            key_o  <= '0;
            mask_o <= '0;
            ones   <= '0;
            err    <= 1'b1;
            busy   <= 1'b0;
            p1     <= 1'b0;
            wle    <= 1'b0;
            state  <= IDLE;
          end else begin
            wait_count <= wait_count + 5'd1;
          end

        // four reads: select on even steps, q taken and deselected on odd ones
        READ: begin
          step <= step + 3'd1;
          if (!step[0]) begin
            col_en <= 1'b1;
          end else begin
            col_en   <= 1'b0;
            read_col <= read_col + 2'd1;
            for (int j = 0; j < 4; j++)
              ones[16*j + 4*read_col +: 4] <= ones[16*j + 4*read_col +: 4] + {3'd0, q[j]};
            if (step == 3'd7) begin
              p1    <= 1'b0;
              pre_n <= 1'b0;
              if (run_mode == MODE_RAW || evaluation == LAST_EVAL) begin
                state <= VOTE;
              end else begin
                evaluation <= evaluation + 4'd1;
                state      <= RESET;
              end
            end
          end
        end

        // row result, next row or done
        VOTE: begin
          case (run_mode)
            MODE_BOOT:  key_o[16*row +: 16]  <= voted & ~mask_i[16*row +: 16];
            MODE_ENROL: mask_o[16*row +: 16] <= dark;
            default:    key_o[16*row +: 16]  <= last_read;
          endcase
          ones       <= '0;
          evaluation <= '0;
          if (run_mode == MODE_RAW || row == LAST_ROW) begin
            busy  <= 1'b0;
            ready <= 1'b1;
            pre_n <= 1'b1;
            state <= IDLE;
          end else begin
            row   <= row + 4'd1;
            state <= RESET;
          end
        end

        default:
          state <= IDLE;

      endcase
    end

  // ----------------------------------------------------------------------------
  // Half-cycle read controls
  // ----------------------------------------------------------------------------

  // Each read runs deselect, select, sense. The falling-edge copy cuts sae to
  // the second half of the select cycle, and col moves only in the middle of
  // a deselected cycle, so a column is never selected while col moves.
  logic col_en_late;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      col         <= '0;
      col_en_late <= 1'b0;
    end else begin
      col         <= read_col;
      col_en_late <= col_en;
    end

  assign sae = col_en & col_en_late;

endmodule
