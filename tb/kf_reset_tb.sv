`timescale 1ns/1ps

module kf_reset_tb;

    logic       clk = 1'b0;
    logic       en = 1'bx;
    logic [2:0] qsel = 3'bxxx;
    logic       cmp_hi = 1'bx;
    logic       cmp_lo = 1'bx;
    logic       pwr_on;
    logic       int_rst;
    logic       dump;
    logic       sign;
    logic [2:0] csel;
    logic       up;
    logic       dn;
    logic       rdy;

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

    always #5 clk = ~clk;

    int unknown = 0;

    task automatic count(string name, logic value);
        if ($isunknown(value)) begin
            unknown++;
            $display("unknown %s", name);
        end
    endtask

    // qsel and the comparator inputs stay unknown throughout, as from an unpowered comparator
    initial begin
        repeat (8) @(posedge clk);
        @(negedge clk);
        en = 1'b0;
        repeat (8) @(posedge clk);
        @(negedge clk);

        count("pwr_on", pwr_on);
        count("int_rst", int_rst);
        count("dump", dump);
        count("sign", sign);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            count($sformatf("csel[%0d]", bit_index), csel[bit_index]);
        count("up", up);
        count("dn", dn);
        count("rdy", rdy);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
