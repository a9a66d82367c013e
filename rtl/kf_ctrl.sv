module kf_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] qsel,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       pwr_on,
    output logic       int_rst,
    output logic       dump,
    output logic       sign,
    output logic [2:0] csel,
    output logic       up,
    output logic       dn,
    output logic       rdy
);

    localparam int WakeCycles = 64;

    logic       en_meta;
    logic       en_sync;
    logic       en_prev;
    logic [5:0] wake_count;
    logic       wake_done;
    logic       request;
    logic       request_up;
    logic       fire;

    // enable synchroniser and filter
    // The channel follows en only once two clean samples agree, so a pulse
    // shorter than one clock, high or low, changes no state. Every other flop
    // is reset synchronously while pwr_on is low.
    always_ff @(posedge clk) begin
        en_meta <= en;
        en_sync <= en_meta;
        en_prev <= en_sync;
        if (en_sync && en_prev)
            pwr_on <= 1'b1;
        else if (!en_sync && !en_prev)
            pwr_on <= 1'b0;
    end

    // wake-up timer
    assign wake_done = int_rst && (wake_count == 6'(WakeCycles - 1));

    always_ff @(posedge clk) begin
        if (!pwr_on) begin
            int_rst    <= 1'b0;
            rdy        <= 1'b0;
            wake_count <= '0;
            csel       <= '0;
        end else begin
            int_rst <= !rdy && !wake_done;
            rdy     <= rdy || wake_done;
            if (int_rst) begin
                wake_count <= wake_count + 6'd1;
                csel       <= (qsel == 3'd0) ? 3'd1 : qsel;
            end
        end
    end

    // packet sequencer
    // cmp_hi and cmp_lo are held by the comparator's SR latch from the falling
    // edge, so they are used at the next rising edge without a retiming flop,
    // which would cost a clock per packet. A result taken at the end of a dump
    // was decided mid-dump and is dropped. Idle and precharge act alike at the
    // next edge, so the dump flop is the whole state. No packet starts once en
    // has been seen low, so the last strobe leaves within two clocks of en falling.
    assign request    = rdy && !dump && (cmp_hi != cmp_lo);
    assign request_up = cmp_lo;
    assign fire       = request && (request_up == sign) && en_sync;

    always_ff @(posedge clk) begin
        if (!pwr_on) begin
            dump <= 1'b0;
            up   <= 1'b0;
            dn   <= 1'b0;
            sign <= 1'b1;
        end else begin
            dump <= fire;
            up   <= fire && sign;
            dn   <= fire && !sign;
            if (request)
                sign <= request_up;
        end
    end

endmodule
