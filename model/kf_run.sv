`timescale 1ns/1ps

module kf_run;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] qsel = 3'd1;
    real        iin = 0.0;
    logic       up;
    logic       dn;
    logic       rdy;
    real        vout;

    real current = 1e-6;
    real stop = 5e-6;
    int  code = 1;
    int  up_strobes = 0;
    int  dn_strobes = 0;
    real table_step = 0.0;
    real en_at = 53e-9;
    real clock_start = 5e-9;

    kf_channel channel (
        .clk  (clk),
        .en   (en),
        .qsel (qsel),
        .iin  (iin),
        .up   (up),
        .dn   (dn),
        .rdy  (rdy),
        .vout (vout)
    );

    // first rising edge at clock_start, then 100 MHz
    initial begin
        void'($value$plusargs("clock_start=%f", clock_start));
        #(clock_start * 1e9);
        forever begin
            clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    end

    always @(posedge up) begin
        up_strobes++;
        $display("up %.6e %.9e", $realtime * 1e-9, channel.vout_now());
    end

    always @(posedge dn) begin
        dn_strobes++;
        $display("dn %.6e %.9e", $realtime * 1e-9, channel.vout_now());
    end

    // waveform rows for the residue-corrected rate, when asked
    initial begin
        if ($value$plusargs("table=%f", table_step) && table_step > 0.0)
            forever begin
                $display("row %.6e %0d %0d %.9e", $realtime * 1e-9, up, dn, channel.vout_now());
                #(table_step * 1e9);
            end
    end

    initial begin
        void'($value$plusargs("current=%f", current));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("qsel=%d", code));
        void'($value$plusargs("en_at=%f", en_at));
        qsel = 3'(code);
        iin  = current;

        // en rises between clock edges, as in the whole-channel decks
        #(en_at * 1e9) en = 1'b1;
        #(stop * 1e9 - en_at * 1e9);
        $display("up_strobes = %0d", up_strobes);
        $display("dn_strobes = %0d", dn_strobes);
        $finish;
    end

endmodule
