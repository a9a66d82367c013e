`timescale 1ns/1ps

module kf_channel #(
    parameter string PARAMETERS = "",
    parameter int    POINTS = 6
) (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] qsel,
    input  real        iin,
    output logic       up,
    output logic       dn,
    output logic       rdy,
    output real        vout
);

    logic       pwr_on;
    logic       int_rst;
    logic       dump;
    logic       sign;
    logic [2:0] csel;
    logic       cmp_hi = 1'b0;
    logic       cmp_lo = 1'b0;

    kf_ctrl ctrl (
        .clk     (clk),
        .en      (en),
        .qsel    (qsel),
        .cmp_hi  (cmp_hi),
        .cmp_lo  (cmp_lo),
        .pwr_on  (pwr_on),
        .int_rst (int_rst),
        .dump    (dump),
        .sign    (sign),
        .csel    (csel),
        .up      (up),
        .dn      (dn),
        .rdy     (rdy)
    );

    // parameters of the analog part
    real cint;
    real gain_a;
    real reset_offset;
    real i_leak;
    real vcm;
    real vthh;
    real vthl;
    real vout_min;
    real vout_max;
    real reset_tau;
    real cmp_hi_offset;
    real cmp_lo_offset;
    real cmp_delay;
    real qc_up [1:7];
    real qc_dn [1:7];
    real packet_spacing [1:POINTS + 1];
    real packet_gain [1:POINTS + 1];

    string file_names [$];
    real   file_values [$];
    bit    file_used [$];

    function automatic real required(string name);
        for (int k = 0; k < file_names.size(); k++)
            if (file_names[k] == name) begin
                file_used[k] = 1'b1;
                return file_values[k];
            end
        $fatal(1, "kf_channel: parameter %s is missing", name);
        return 0.0;
    endfunction

    task automatic read_parameters(string path);
        int    fd;
        int    line_number;
        string line;
        string name;
        string extra;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "kf_channel: cannot open parameter file %s", path);

        // one name and one value a line, # starts a comment
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if (line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            name = "";
            if ($sscanf(line, "%s", name) < 1 || name.len() == 0 || name[0] == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2 || $sscanf(line, "%s %f %s", name, value, extra) == 3)
                $fatal(1, "kf_channel: %s line %0d is not a name and a value: %s", path, line_number, line);
            foreach (file_names[k])
                if (file_names[k] == name)
                    $fatal(1, "kf_channel: %s line %0d sets %s a second time", path, line_number, name);
            file_names.push_back(name);
            file_values.push_back(value);
            file_used.push_back(1'b0);
        end
        $fclose(fd);

        cint          = required("cint");
        gain_a        = required("gain_a");
        reset_offset  = required("reset_offset");
        i_leak        = required("i_leak");
        vcm           = required("vcm");
        vthh          = required("vthh");
        vthl          = required("vthl");
        vout_min      = required("vout_min");
        vout_max      = required("vout_max");
        reset_tau     = required("reset_tau");
        cmp_hi_offset = required("cmp_hi_offset");
        cmp_lo_offset = required("cmp_lo_offset");
        cmp_delay     = required("cmp_delay");
        for (int code = 1; code <= 7; code++) begin
            qc_up[code] = required($sformatf("qc_up_%0d", code));
            qc_dn[code] = required($sformatf("qc_dn_%0d", code));
        end
        for (int point = 1; point <= POINTS; point++) begin
            packet_spacing[point] = required($sformatf("packet_spacing_%0d", point));
            packet_gain[point]    = required($sformatf("packet_gain_%0d", point));
        end
        packet_spacing[POINTS + 1] = required("packet_settled");
        packet_gain[POINTS + 1]    = 1.0;

        foreach (file_names[k])
            if (!file_used[k])
                $fatal(1, "kf_channel: %s sets %s, which the model does not know", path, file_names[k]);
        if (cint <= 0.0 || gain_a <= 0.0 || reset_tau <= 0.0)
            $fatal(1, "kf_channel: %s needs cint, gain_a and reset_tau above zero", path);
        if (cmp_delay < 0.0 || vout_min >= vout_max)
            $fatal(1, "kf_channel: %s needs cmp_delay of zero or more and vout_min below vout_max", path);
        for (int point = 1; point <= POINTS; point++) begin
            if (packet_spacing[point] >= packet_spacing[point + 1])
                $fatal(1, "kf_channel: %s needs packet_spacing_1 to _%0d and packet_settled in rising order",
                       path, POINTS);
            if (packet_gain[point] <= 0.0)
                $fatal(1, "kf_channel: %s needs packet_gain_%0d above zero", path, point);
        end
    endtask

    // integrator state
    real updated = 0.0;
    real iin_applied = 0.0;
    real i_packet = 0.0;
    real clock_period = 10e-9;
    real last_rise = 0.0;
    real last_packet = -1.0;
    bit  powered = 1'b0;
    bit  resetting = 1'b0;
    bit  dumping = 1'b0;

    initial begin
        string path;
        if (!$value$plusargs("kf_params=%s", path))
            path = PARAMETERS;
        if (path.len() == 0)
            $fatal(1, "kf_channel: no parameter file, give +kf_params=FILE");
        read_parameters(path);
        vout = vcm;
    end

    // Between two events the input current, the packet current and the mode are constant, so each
    // step below is exact. Every block that changes one of them calls advance first.
    function automatic real stepped(real dt);
        real settled;
        real value;
        if (dt <= 0.0 || !powered)
            return vout;
        if (resetting) begin
            settled = vcm + reset_offset;
            value = settled + (vout - settled) * $exp(-dt / reset_tau);
        end else begin
            value = vout - (iin_applied - i_leak - i_packet) * dt / (cint * (1.0 + 1.0 / gain_a));
        end
        if (value < vout_min)
            value = vout_min;
        if (value > vout_max)
            value = vout_max;
        return value;
    endfunction

    function automatic void advance();
        vout = stepped(($realtime - updated) * 1e-9);
        updated = $realtime;
    endfunction

    // vout at this instant, for benches that read it between events
    function automatic real vout_now();
        return stepped(($realtime - updated) * 1e-9);
    endfunction

    function automatic real spacing_gain(real spacing);
        if (spacing >= packet_spacing[POINTS + 1])
            return 1.0;
        if (spacing <= packet_spacing[1])
            return packet_gain[1];
        for (int point = 1; point <= POINTS; point++)
            if (spacing < packet_spacing[point + 1])
                return packet_gain[point] + (packet_gain[point + 1] - packet_gain[point])
                    * (spacing - packet_spacing[point]) / (packet_spacing[point + 1] - packet_spacing[point]);
        return 1.0;
    endfunction

    // input current
    always @(iin) begin
        advance();
        iin_applied = iin;
    end

    // reset and power-down
    always @(int_rst or pwr_on) begin
        advance();
        resetting = int_rst === 1'b1;
        powered   = pwr_on === 1'b1;
    end

    always @(posedge clk) begin
        clock_period = ($realtime - last_rise) * 1e-9;
        last_rise    = $realtime;
    end

    // packets
    // The charge of a packet goes in at a constant rate over the dump, which lasts one clock period.
    // A packet that follows the previous one closer than packet_settled carries spacing_gain of it.
    always @(dump) begin
        real now;
        real charge;
        advance();
        now = $realtime * 1e-9;
        if (dump === 1'b1 && !dumping && powered) begin
            charge = (sign === 1'b1) ? qc_up[csel] : -qc_dn[csel];
            if (last_packet >= 0.0)
                charge = charge * spacing_gain(now - last_packet);
            i_packet    = charge / clock_period;
            last_packet = now;
            dumping     = 1'b1;
        end else if (dump !== 1'b1 && dumping) begin
            i_packet = 0.0;
            dumping  = 1'b0;
        end
    end

    // comparators
    // Both decide on the falling edge and their latches hold the result until the next falling
    // edge. With the analog part down, kf_io clamps both outputs low.
    always @(negedge clk) begin
        bit above;
        bit below;
        advance();
        above = powered && vout > vthh + cmp_hi_offset;
        below = powered && vout < vthl + cmp_lo_offset;
        cmp_hi <= #(cmp_delay * 1e9) above;
        cmp_lo <= #(cmp_delay * 1e9) below;
    end

endmodule
