// -----------------------------------------------------------------------------
// tk_macro_host.sv   SoC host and sequencer for the macro benches
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// Ports of the d_cosim instance, most significant bit first in the deck:
//
//   din  [8]    clk        dout [30:27] row[3:0]
//   din  [7]    rst_n      dout [26]    p1
//   din  [6:5]  program    dout [25]    pre_n
//   din  [4:1]  q[3:0]     dout [24]    wle
//   din  [0]    rdy        dout [23:22] col[1:0]
//                          dout [21]    col_en
//                          dout [20]    sae
//                          dout [19]    ready
//                          dout [18]    busy
//                          dout [17]    err
//                          dout [16]    done
//                          dout [15:0]  key bits of the last raw row, held
//
// The key bits are captured on the clock edge after ready rises and held
// until the next run completes, so the deck can sample them at its leisure.
//
// program 0 reads rows 0 to 15 in raw mode back to back, program 1 reads
// rows 0 and 15, program 2 starts one boot and leaves it running. done rises
// one cycle after the last key capture, or after the second fall of p1 in a
// boot, so that a deck can stop there.

module tk_macro_host (
    input  logic [8:0]  din,
    output logic [30:0] dout
);

    logic       clk, rst_n, rdy;
    logic [1:0] program_sel;
    logic [3:0] q;

    assign clk         = din[8];
    assign rst_n       = din[7];
    assign program_sel = din[6:5];
    assign q           = din[4:1];
    assign rdy         = din[0];

    // sequencer
    logic         start, lock;
    logic [1:0]   mode;
    logic [3:0]   raw_row;
    logic [255:0] key_o, mask_o;
    logic         ready, busy, err;
    logic [3:0]   row;
    logic         p1, pre_n, wle, sae, col_en;
    logic [1:0]   col;

    tk_seq sequencer (
        .clk, .rst_n, .start, .mode, .lock, .raw_row,
        .mask_i ('0), .key_o, .mask_o, .ready, .busy, .err,
        .row, .p1, .pre_n, .wle, .col, .col_en, .sae, .q, .rdy
    );

    assign lock = 1'b0;

    // host program
    typedef enum logic [1:0] {IDLE, START, WAIT, DONE} host_state_t;
    host_state_t state;
    logic [4:0]  reads_left;
    logic [2:0]  settle;
    logic        done;
    logic [15:0] key_hold;
    logic        p1_last;
    logic [1:0]  p1_falls;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start      <= 1'b0;
            mode       <= 2'd2;
            raw_row    <= 4'd0;
            reads_left <= 5'd0;
            settle     <= 3'd4;
            done       <= 1'b0;
            key_hold   <= 16'd0;
            p1_last    <= 1'b0;
            p1_falls   <= 2'd0;
        end else begin
            p1_last <= p1;
            if (p1_last && !p1 && p1_falls != 2'd3)
                p1_falls <= p1_falls + 2'd1;
            if (program_sel == 2'd2 && p1_falls == 2'd2)
                done <= 1'b1;

            case (state)
                IDLE: begin
                    if (settle != 0) begin
                        settle <= settle - 3'd1;
                    end else begin
                        mode       <= (program_sel == 2'd2) ? 2'd0 : 2'd2;
                        raw_row    <= 4'd0;
                        reads_left <= (program_sel == 2'd0) ? 5'd16 : (program_sel == 2'd1) ? 5'd2 : 5'd1;
                        start      <= 1'b1;
                        state      <= START;
                    end
                end
                START: begin
                    start <= 1'b0;
                    state <= WAIT;
                end
                WAIT: begin
                    if (!busy && (ready || err)) begin
                        key_hold <= key_o[16 * raw_row +: 16];
                        if (reads_left == 5'd1) begin
                            state <= DONE;
                        end else begin
                            reads_left <= reads_left - 5'd1;
                            raw_row    <= (program_sel == 2'd1) ? 4'd15 : raw_row + 4'd1;
                            start      <= 1'b1;
                            state      <= START;
                        end
                    end
                end
                DONE: begin
                    if (program_sel != 2'd2)
                        done <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    assign dout = {row, p1, pre_n, wle, col, col_en, sae, ready, busy, err, done, key_hold};

endmodule
