// HAWCS channel logic: the counter and the trim-search state machine (architecture.md, "Logic").
`timescale 1ns/1ps
module hawcs_logic #(
    parameter int WAIT_CYC = 75,   // 15 us at 5 MHz: 10 shaping time constants at the slow corner
    parameter int WIN_CYC  = 25,   // 5 us count window after +Q
    parameter int END_CYC  = 50    // 10 us from the last +Q's window to BUSY low
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       hit,
    output logic       tp,
    output logic [7:0] count,
    output logic [4:0] trim,
    output logic       busy
);
    // HIT passes two flip-flops; a rising edge of the synchronised HIT is one count
    logic hit_s1, hit_s2, hit_s3;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {hit_s1, hit_s2, hit_s3} <= 3'b000;
        else        {hit_s1, hit_s2, hit_s3} <= {hit, hit_s1, hit_s2};
    wire hit_rise = hit_s2 & ~hit_s3;

    // edge detectors of the synchronous control inputs
    logic en_d, start_d;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin en_d <= 1'b0; start_d <= 1'b0; end
        else        begin en_d <= en;   start_d <= trim_start; end
    wire en_rise    = en & ~en_d;
    wire start_rise = trim_start & ~start_d;

    // The search (TRIM_START's rising edge): BUSY high, the code from 0; for bit 4 down to 0 the bit is set,
    // then 8 test periods (plate to VCAL, -Q, not counted; WAIT_CYC clocks; plate to VDD, +Q; WIN_CYC
    // clocks of counting). The bit stays if at least 4 of 8 counted: the threshold is still below the test
    // charge (higher code, higher threshold). RST_N sets TRIM to the mid code 16; TRIM_LOAD (not busy)
    // loads TRIM_IN, the tester's stored code.
    typedef enum logic [2:0] {IDLE, SETBIT, NEG, WAIT, WIN, DECIDE, FINISH} state_t;
    state_t     state;
    logic [6:0] timer;     // longest delay: WAIT_CYC - 1 = 74
    logic [2:0] bitpos;    // 4 down to 0
    logic [2:0] period;    // 0..7
    logic [3:0] votes;     // periods that counted, 0..8
    logic       counted;   // this period's window saw a hit

    wire search_done_clear = (state == FINISH) && (timer == 7'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            timer   <= '0;
            bitpos  <= 3'd4;
            period  <= '0;
            votes   <= '0;
            counted <= 1'b0;
            tp      <= 1'b0;
            busy    <= 1'b0;
            trim    <= 5'd16;
        end else begin
            case (state)
                IDLE: begin
                    tp <= 1'b0;
                    if (start_rise) begin
                        busy   <= 1'b1;
                        trim   <= 5'd0;
                        bitpos <= 3'd4;
                        state  <= SETBIT;
                    end else if (trim_load) begin
                        trim <= trim_in;
                    end
                end
                SETBIT: begin
                    trim[bitpos] <= 1'b1;
                    period <= '0;
                    votes  <= '0;
                    state  <= NEG;
                end
                NEG: begin                      // plate to VCAL: -Q, not counted
                    tp      <= 1'b1;
                    counted <= 1'b0;
                    timer   <= 7'(WAIT_CYC - 1);
                    state   <= WAIT;
                end
                WAIT: begin
                    if (timer == 7'd0) begin    // plate back to VDD: +Q
                        tp    <= 1'b0;
                        timer <= 7'(WIN_CYC - 1);
                        state <= WIN;
                    end else timer <= timer - 7'd1;
                end
                WIN: begin
                    if (hit_rise) counted <= 1'b1;
                    if (timer == 7'd0) state <= DECIDE;
                    else timer <= timer - 7'd1;
                end
                DECIDE: begin
                    if (period == 3'd7) begin
                        // at least 4 of 8 counted: threshold still below the test charge, keep the bit
                        if ((votes + {3'd0, counted}) < 4'd4) trim[bitpos] <= 1'b0;
                        if (bitpos == 3'd0) begin
                            timer <= 7'(END_CYC - 1);
                            state <= FINISH;
                        end else begin
                            bitpos <= bitpos - 3'd1;
                            state  <= SETBIT;
                        end
                    end else begin
                        votes  <= votes + {3'd0, counted};
                        period <= period + 3'd1;
                        state  <= NEG;
                    end
                end
                FINISH: begin                   // plate at VDD; BUSY falls END_CYC clocks later
                    if (timer == 7'd0) begin
                        busy  <= 1'b0;
                        state <= IDLE;
                    end else timer <= timer - 7'd1;
                end
                default: state <= IDLE;
            endcase
        end
    end

    // the counter: saturating at 255, counts only with EN high and BUSY low; cleared by RST_N, at the
    // search's end, and on each rising edge of EN (a new exposure), which leaves TRIM as it is
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                          count <= '0;
        else if (search_done_clear || en_rise) count <= '0;
        else if (en && !busy && hit_rise && count != 8'hFF) count <= count + 8'd1;
    end
endmodule
