`timescale 1ns/1ps

module kf_logic_tb;

    localparam real Qc = 50e-15;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] qsel = 3'd1;
    real        iin = 0.0;
    logic       up;
    logic       dn;
    logic       rdy;
    real        vout;

    kf_channel #(.PARAMETERS("tb/kf_logic.params")) channel (
        .clk  (clk),
        .en   (en),
        .qsel (qsel),
        .iin  (iin),
        .up   (up),
        .dn   (dn),
        .rdy  (rdy),
        .vout (vout)
    );

    always #5 clk = ~clk;

    int failures = 0;

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            $display("ok   %s", name);
        end else begin
            failures++;
            $display("miss %s: %s", name, detail);
        end
    endtask

    // edge numbers of the control outputs
    int edges = 0;
    int pwr_on_rise = -1;
    int pwr_on_fall = -1;
    int int_rst_rise = -1;
    int int_rst_fall = -1;
    int rdy_rise = -1;

    always @(posedge channel.pwr_on) pwr_on_rise = edges;
    always @(negedge channel.pwr_on) pwr_on_fall = edges;
    always @(posedge channel.int_rst) int_rst_rise = edges;
    always @(negedge channel.int_rst) int_rst_fall = edges;
    always @(posedge rdy) rdy_rise = edges;

    // strobes
    real up_rises [$];
    real up_falls [$];
    real dn_rises [$];

    always @(posedge up) up_rises.push_back($realtime);
    always @(negedge up) up_falls.push_back($realtime);
    always @(posedge dn) dn_rises.push_back($realtime);

    function automatic int strobes_since(bit upward, real since);
        int count = 0;
        if (upward) begin
            foreach (up_rises[k])
                if (up_rises[k] >= since)
                    count++;
        end else begin
            foreach (dn_rises[k])
                if (dn_rises[k] >= since)
                    count++;
        end
        return count;
    endfunction

    // packet monitor
    // Each edge is judged from the values just before it and 1 ns after it. A request counts from the
    // first edge that sees it; a packet of the sign held then fires at once, the other sign one edge later.
    // The edge count lives here so that no other process reads it on the edge itself.
    bit  watching = 1'b0;
    bit  requesting = 1'b0;
    bit  requested_up;
    int  request_edge;
    bit  sign_at_request;
    int  packets = 0;
    int  strobe_misses = 0;
    int  long_dumps = 0;
    int  sign_moves = 0;
    int  sign_changes = 0;
    int  sign_change_misses = 0;
    int  same_sign_packets = 0;
    int  same_sign_misses = 0;
    int  packet_edges [$];
    bit  packet_signs [$];
    logic [2:0] packet_codes [$];

    always @(posedge clk) begin
        bit dump_before;
        bit sign_before;
        bit request;
        int delay;

        edges++;
        dump_before = channel.dump === 1'b1;
        sign_before = channel.sign === 1'b1;
        request = watching && rdy === 1'b1 && !dump_before && channel.cmp_hi !== channel.cmp_lo;
        if (!request) begin
            requesting = 1'b0;
        end else if (!requesting || requested_up != (channel.cmp_lo === 1'b1)) begin
            requesting      = 1'b1;
            requested_up    = channel.cmp_lo === 1'b1;
            request_edge    = edges;
            sign_at_request = sign_before;
        end

        #1;
        if (up !== (channel.dump && channel.sign) || dn !== (channel.dump && !channel.sign))
            strobe_misses++;
        if (dump_before && channel.dump === 1'b1)
            long_dumps++;
        if (dump_before && channel.sign !== sign_before)
            sign_moves++;
        if (channel.dump === 1'b1 && !dump_before) begin
            packets++;
            packet_edges.push_back(edges);
            packet_signs.push_back(channel.sign);
            packet_codes.push_back(channel.csel);
            if (watching && requesting) begin
                delay = edges - request_edge;
                if (channel.sign !== sign_at_request) begin
                    sign_changes++;
                    if (delay != 1)
                        sign_change_misses++;
                end else begin
                    same_sign_packets++;
                    if (delay != 0)
                        same_sign_misses++;
                end
            end
            requesting = 1'b0;
        end
    end

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_time(real seconds);
        clocks(int'(seconds / 10e-9));
    endtask

    // wake-up
    // en rises 2 ns after a falling edge, so the first rising edge after it is edge start + 1.
    task automatic wake_up(string tag, int code);
        int  start;
        int  strobes_before;
        real vout_in_reset;

        @(negedge clk);
        #2 en = 1'b1;
        start = edges;
        strobes_before = up_rises.size() + dn_rises.size();
        clocks(68);
        @(negedge clk);
        #1 vout_in_reset = vout;
        clocks(4);

        check({tag, "_synchroniser"}, pwr_on_rise == start + 4,
              $sformatf("pwr_on on edge %0d after en, expected 4", pwr_on_rise - start));
        check({tag, "_reset_start"}, int_rst_rise == start + 5,
              $sformatf("int_rst on edge %0d after en, expected 5", int_rst_rise - start));
        check({tag, "_reset_length"}, int_rst_fall - int_rst_rise == 64,
              $sformatf("int_rst high for %0d clocks, expected 64", int_rst_fall - int_rst_rise));
        check({tag, "_rdy"}, rdy_rise == start + 69 && rdy_rise == int_rst_fall,
              $sformatf("rdy on edge %0d after en, expected 69", rdy_rise - start));
        check({tag, "_reset_vout"}, vout_in_reset > channel.vcm - 1e-3 && vout_in_reset < channel.vcm + 1e-3,
              $sformatf("vout %.4f V at the end of the reset", vout_in_reset));
        check({tag, "_no_strobe"}, up_rises.size() + dn_rises.size() == strobes_before,
              $sformatf("%0d strobes during wake-up", up_rises.size() + dn_rises.size() - strobes_before));
        check({tag, "_code"}, channel.csel === 3'(code),
              $sformatf("csel %0d after wake-up, expected %0d", channel.csel, code));
    endtask

    // count rate
    // The input charge between the first and the last of the strobes must match them within a count.
    task automatic check_rate(string name, bit upward, real current, real charge, int strobes, real since);
        int  count;
        int  total;
        real first;
        real last;
        real expected;

        count = strobes_since(upward, since);
        total = upward ? up_rises.size() : dn_rises.size();
        if (count < strobes + 1) begin
            check(name, 1'b0, $sformatf("%0d strobes, %0d needed", count, strobes + 1));
            return;
        end
        first = upward ? up_rises[total - strobes - 1] : dn_rises[total - strobes - 1];
        last  = upward ? up_rises[total - 1] : dn_rises[total - 1];
        expected = current * (last - first) * 1e-9 / charge;
        check(name, expected > strobes - 1.0 && expected < strobes + 1.0,
              $sformatf("%.2f packets of input charge over %0d strobes", expected, strobes));
    endtask

    // code of every packet from the given one on
    task automatic check_packet_codes(string name, int code, int first);
        int misses = 0;

        for (int k = first; k < packet_codes.size(); k++)
            if (packet_codes[k] !== 3'(code))
                misses++;
        check(name, packet_codes.size() > first && misses == 0,
              $sformatf("%0d of %0d packets with csel other than %0d", misses, packet_codes.size() - first, code));
    endtask

    // a fresh wake-up at one code, at the input that gives 20 MHz, checked packet by packet
    task automatic wake_at_code(string tag, int code);
        int  first;
        real since;

        @(negedge clk);
        en = 1'b0;
        watching = 1'b0;
        clocks(10);
        qsel = 3'(code);
        iin = code * 1e-6;
        wake_up({tag, "_wake"}, code);
        first = packets;
        watching = 1'b1;
        since = $realtime;
        wait_time(3e-6);
        check_packet_codes({tag, "_packet_code"}, code, first);
        check_rate({tag, "_rate"}, 1'b1, code * 1e-6, code * Qc, 40, since);
    endtask

    initial begin
        real since;
        int  fall_edge;
        int  first_after;
        int  late_packets;
        int  spacing_misses;
        int  count;
        real strobe_rise;
        real strobe_length;

        // power-down with an input
        iin = 1e-6;
        clocks(100);
        check("powerdown_no_strobe", up_rises.size() + dn_rises.size() == 0 && packets == 0,
              $sformatf("%0d strobes, %0d packets with en low", up_rises.size() + dn_rises.size(), packets));

        wake_up("wake", 1);

        // up packets at 1 uA
        watching = 1'b1;
        since = $realtime;
        wait_time(3e-6);
        check_rate("up_rate", 1'b1, 1e-6, Qc, 40, since);
        check("up_only", strobes_since(1'b0, since) == 0,
              $sformatf("%0d dn strobes at +1 uA", strobes_since(1'b0, since)));

        // down packets at -1 uA
        iin = -1e-6;
        since = $realtime;
        wait_time(3e-6);
        check_rate("down_rate", 1'b0, 1e-6, Qc, 40, since);
        check("down_only", strobes_since(1'b1, since) == 0,
              $sformatf("%0d up strobes at -1 uA", strobes_since(1'b1, since)));

        // above full scale
        iin = 4e-6;
        wait_time(1e-6);
        spacing_misses = 0;
        count = packet_edges.size();
        for (int k = count - 20; k < count; k++)
            if (packet_edges[k] - packet_edges[k - 1] != 2 || packet_signs[k] !== 1'b1)
                spacing_misses++;
        check("back_to_back_50MHz", spacing_misses == 0,
              $sformatf("%0d of the last 20 packets not 2 clocks after the one before", spacing_misses));
        watching = 1'b0;

        // en falls in the middle of a dump
        while (channel.dump !== 1'b1)
            @(negedge clk);
        en = 1'b0;
        fall_edge = edges;
        strobe_rise = up_rises[up_rises.size() - 1];
        clocks(10);
        strobe_length = 0.0;
        foreach (up_falls[k])
            if (up_falls[k] > strobe_rise && strobe_length == 0.0)
                strobe_length = up_falls[k] - strobe_rise;
        late_packets = 0;
        first_after = 0;
        foreach (packet_edges[k])
            if (packet_edges[k] > fall_edge) begin
                first_after++;
                if (packet_edges[k] > fall_edge + 2)
                    late_packets++;
            end
        check("en_fall_full_strobe", strobe_length > 9.99 && strobe_length < 10.01,
              $sformatf("the strobe of the dump %.2f ns long", strobe_length));
        check("en_fall_last_packet", late_packets == 0 && first_after <= 1,
              $sformatf("%0d packets after en fell, %0d of them later than two clocks", first_after, late_packets));
        check("en_fall_power_down", pwr_on_fall == fall_edge + 4,
              $sformatf("pwr_on fell on edge %0d after en, expected 4", pwr_on_fall - fall_edge));
        check("en_fall_reset", rdy === 1'b0 && channel.int_rst === 1'b0 && channel.dump === 1'b0 && up === 1'b0
              && dn === 1'b0 && channel.sign === 1'b1 && channel.csel === 3'd0,
              $sformatf("rdy %b int_rst %b dump %b up %b dn %b sign %b csel %b after power-down",
                        rdy, channel.int_rst, channel.dump, up, dn, channel.sign, channel.csel));

        // no packet with en low
        iin = 1e-6;
        since = $realtime;
        count = packets;
        wait_time(2e-6);
        check("en_low_no_strobe", strobes_since(1'b1, since) + strobes_since(1'b0, since) == 0 && packets == count,
              $sformatf("%0d strobes, %0d packets with en low",
                        strobes_since(1'b1, since) + strobes_since(1'b0, since), packets - count));

        // code read at wake-up only
        qsel = 3'd5;
        iin = 2e-6;
        wake_up("qsel_wake", 5);
        qsel = 3'd2;
        watching = 1'b1;
        since = $realtime;
        wait_time(3e-6);
        check("qsel_held", channel.csel === 3'd5, $sformatf("csel %0d after qsel moved to 2", channel.csel));
        check_rate("qsel_rate", 1'b1, 2e-6, 5 * Qc, 20, since);

        // qsel 0 counts as code 1
        @(negedge clk);
        en = 1'b0;
        watching = 1'b0;
        clocks(10);
        qsel = 3'd0;
        iin = 1e-6;
        wake_up("qsel_zero_wake", 1);
        watching = 1'b1;
        since = $realtime;
        wait_time(3e-6);
        check_rate("qsel_zero_rate", 1'b1, 1e-6, Qc, 40, since);

        // codes 2 and 7, each with its own bit of csel
        wake_at_code("qsel_two", 2);
        wake_at_code("qsel_seven", 7);

        // packet monitor over the whole run
        check("strobe_per_packet", strobe_misses == 0 && packets > 0,
              $sformatf("%0d edges with up or dn not matching dump and sign, %0d packets", strobe_misses, packets));
        check("strobe_count", up_rises.size() + dn_rises.size() == packets,
              $sformatf("%0d strobes for %0d packets", up_rises.size() + dn_rises.size(), packets));
        check("dump_one_clock", long_dumps == 0, $sformatf("%0d dumps longer than a clock", long_dumps));
        check("sign_steady_in_dump", sign_moves == 0, $sformatf("sign moved %0d times at the end of a dump", sign_moves));
        check("sign_change_one_clock", sign_changes >= 2 && sign_change_misses == 0,
              $sformatf("%0d of %0d sign changes not fired one clock after the request",
                        sign_change_misses, sign_changes));
        check("same_sign_no_wait", same_sign_packets > 0 && same_sign_misses == 0,
              $sformatf("%0d of %0d packets of the held sign not fired on the request edge",
                        same_sign_misses, same_sign_packets));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
