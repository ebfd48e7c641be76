// Self-check of espra_ctrl (Icarus Verilog, -g2012).
//
// The comparator inputs come from a behavioural model of the residue loop,
// two memory cells driven by the controller's enables: in phase 1 (clk high)
// the current into S is the input while sample=1, 2*b - d*Iref while fb=1
// (d from refp/refn, so the references the controller switches close the
// loop), else 0; cell A takes it at the end of phase 1 when trk_a=1, else
// holds; cell B takes A's held value at the end of phase 2 when trk_b=1, else
// holds; the comparator judges A's held value with thresholds at +-Iref/4,
// and ATEST shows A's held value while route_a=1. Checked:
//   - codes for a set of inputs against floor((C+256)/2), with C from a
//     software model of the same loop, and against the ideal code (+-1 LSB);
//   - every enable (sample, fb, trk_a, trk_b, route_a), refp/refn, raw, eoc
//     and code clock by clock in both modes, including tm changing mid-frame
//     (takes effect at the next frame);
//   - test mode reads cell A twice at ATEST: x0 in clock 1, 2*x0 - d0*Iref
//     in clock 3 (the architecture's "Timing");
//   - outputs change only just after a rising edge (no combinational path);
//   - both comparator outputs high read as d=0, and the TM residue step
//     switching the reference from d0 even when the comparator has changed;
//   - a reset in mid-conversion (asynchronous assert, two-flop release).
// Ends with 'N passed, N failed'.

`timescale 1ns / 1ps

module espra_ctrl_tb;

    localparam real IREF = 1.0;
    localparam real TCK  = 100.0;           // 10 MHz

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       tm = 1'b0;
    logic       dp = 1'b0, dn = 1'b0;
    logic [7:0] code;
    logic [1:0] raw;
    logic       eoc, sample, fb, refp, refn, trk_a, trk_b, route_a;

    espra_ctrl dut (.*);

    always #(TCK / 2) clk = ~clk;           // rising edges at 50 + k*100 ns

    // ------------------------------------------------------------ loop model
    real vin = 0.0;
    real a = 0.0;                            // cell A: held at the end of phase 1
    real b = 0.0;                            // cell B: held at the end of phase 2
    real s_in;                               // current into S in phase 1

    always @* begin
        if (sample)  s_in = vin;
        else if (fb) s_in = 2.0 * b - (refp ? IREF : refn ? -IREF : 0.0);
        else         s_in = 0.0;
    end

    always @(negedge clk) if (trk_a) a <= s_in;   // trk_a of the current clock
    always @(posedge clk) if (trk_b) b <= a;      // trk_b of the clock that ends

    // comparator settles 2 ns after its input; two faults for directed
    // tests: both outputs high, and the two outputs swapped
    logic both_high = 1'b0, swapped = 1'b0;

    always @* begin
        dp <= #2 both_high || (swapped ? (a < -IREF / 4.0) : (a > IREF / 4.0));
        dn <= #2 both_high || (swapped ? (a > IREF / 4.0) : (a < -IREF / 4.0));
    end

    // ------------------------------------------------------ reference models
    function automatic int ref_c(real v);
        real x;
        int  c, d;
        x = v;
        c = 0;
        for (int k = 0; k < 8; k++) begin
            d = (x > IREF / 4.0) ? 1 : (x < -IREF / 4.0) ? -1 : 0;
            c = 2 * c + d;
            x = 2.0 * x - d * IREF;
        end
        return c;
    endfunction

    function automatic int ideal_code(real v);
        int c;
        c = $floor(128.0 * (v / IREF + 1.0));
        return (c < 0) ? 0 : (c > 255) ? 255 : c;
    endfunction

    // expected {sample, fb, trk_a, trk_b, route_a} for clock k (the header's tables)
    function automatic logic [4:0] enables(logic test, int k);
        if (!test)
            return (k == 0) ? 5'b10110 : (k <= 7) ? 5'b01110 : 5'b00110;
        case (k)
            0:       return 5'b10110;    // A samples x0, B tracks A
            1:       return 5'b00001;    // A's held x0 out, both hold
            2:       return 5'b01100;    // residue step into A, B holds
            3:       return 5'b00001;    // A's held residue out
            default: return 5'b00110;    // idle
        endcase
    endfunction

    // ---------------------------------------------------------------- checks
    int n_pass = 0, n_fail = 0;

    task automatic check(string what, logic ok);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    int         edges = 0;    // rising edges since rst_n rose, -1 in reset
    int         k = -1;       // clock number, -1 until clock 0
    logic       frame_tm = 1'b0;
    logic [1:0] d_pre;        // comparator just before the edge
    logic [1:0] raw_last = 2'b00;
    logic [7:0] code_last = 8'd0;
    int         c_obs;        // Horner sum of the observed decisions
    real        v_conv;       // input of the current frame
    int         n_conv = 0, n_tm = 0;
    logic [17:0] outs_edge;

    always @(negedge rst_n) edges = -1;
    always @(posedge rst_n) edges = 0;

    always @(posedge clk) begin
        d_pre = {dp, dn};
        if (edges >= 0) edges++;
        k = (edges >= 3) ? (edges - 3) % 10 : -1;
        if (k == 0) frame_tm = tm;
        if (k == 1) v_conv = vin;
        #1;
        outs_edge = {code, eoc, raw, sample, fb, refp, refn, trk_a, trk_b,
                     route_a};
        if (k < 0) begin
            check("reset values", {sample, fb, refp, refn, trk_a, trk_b,
                                   route_a, eoc} == 8'b00001100);
            check("reset code/raw", code == 8'd0 && raw == 2'b00);
            raw_last  = 2'b00;
            code_last = 8'd0;
        end else begin
            check($sformatf("enables tm=%0b clock %0d", frame_tm, k),
                  {sample, fb, trk_a, trk_b, route_a}
                  == enables(frame_tm, k));
            check($sformatf("refp/refn tm=%0b clock %0d", frame_tm, k),
                  refp == (fb && raw == 2'b10) && refn == (fb && raw == 2'b01));
            if (frame_tm ? (k == 1) : (k >= 1 && k <= 8)) begin
                check($sformatf("raw takes comparator, clock %0d", k),
                      raw == d_pre);
                if (!frame_tm)
                    c_obs = ((k == 1) ? 0 : 2 * c_obs)
                          + ((d_pre == 2'b10) ? 1 : (d_pre == 2'b01) ? -1 : 0);
            end else
                check($sformatf("raw holds, clock %0d", k), raw == raw_last);
            check($sformatf("eoc tm=%0b clock %0d", frame_tm, k),
                  eoc == (!frame_tm && k == 8));
            if (!frame_tm && k == 8 && both_high) begin
                n_conv++;
                check("both comparator outputs high read as d=0",
                      c_obs == 0 && code == 8'd128);
            end else if (!frame_tm && k == 8) begin
                n_conv++;
                check($sformatf("C=%0d for vin=%f (model %0d)", c_obs, v_conv,
                                ref_c(v_conv)), c_obs == ref_c(v_conv));
                check($sformatf("code %0d = floor((C+256)/2) for vin=%f", code,
                                v_conv), code == (c_obs + 256) / 2);
                check($sformatf("code %0d vs ideal %0d for vin=%f", code,
                                ideal_code(v_conv), v_conv),
                      int'(code) - ideal_code(v_conv) <= 1
                      && ideal_code(v_conv) - int'(code) <= 1);
                $display("vin=%10.7f C=%4d code=%3d ideal=%3d", v_conv, c_obs,
                         code, ideal_code(v_conv));
            end else
                check("code holds", code == code_last);
            if (frame_tm && k == 1)          // test pin sees A's held sample
                check("TM clock 1 routes A's x0", route_a && a == v_conv);
            if (frame_tm && k == 3) begin    // test pin sees A's held residue
                n_tm++;
                check("TM clock 3 routes A's 2*x0 - d0*Iref",
                      route_a && a == 2.0 * v_conv
                             - ((raw == 2'b10) ? IREF : (raw == 2'b01) ? -IREF : 0.0));
            end
            raw_last  = raw;
            code_last = code;
        end
    end

    // Outputs may only move in the first ns after a rising edge (registered
    // outputs); the comparator changes 2 ns after the edge, so a combinational
    // path would show here. Checked at every falling edge.
    always @(negedge clk)
        if (rst_n && edges >= 1)
            check("outputs stable between edges",
                  {code, eoc, raw, sample, fb, refp, refn, trk_a, trk_b,
                   route_a} == outs_edge);

    // ------------------------------------------------------------- stimulus
    task automatic wait_clock(int n);
        forever begin
            @(posedge clk);
            #5;
            if (k == n) break;
        end
    endtask

    real vins[$] = '{0.0, 0.1234, -0.1, 0.25, 0.2500001, -0.25, -0.2500001,
                     0.5, -0.5, 0.75, -0.9, 0.999, 1.0, -1.0, 0.3333, -0.6667};

    initial begin
        $timeformat(-9, 1, " ns", 10);
        // reset from time 0, released between edges
        #200;
        check("reset values before release", trk_a && trk_b && !sample && !fb
                                             && !eoc && code == 0);
        rst_n = 1'b1;

        // normal conversions
        foreach (vins[i]) begin
            vin = vins[i];
            wait_clock(9);
        end

        // tm raised in mid-conversion: this frame stays normal, the next is TM
        vin = 0.4;
        wait_clock(4);
        tm = 1'b1;
        wait_clock(9);
        foreach (vins[i]) if (i < 6) begin
            vin = (i % 3 == 0) ? 0.3 : (i % 3 == 1) ? 0.05 : -0.45;
            wait_clock(9);
        end
        // tm lowered in mid-frame: the frame stays TM, the next is normal
        vin = 0.6;
        wait_clock(5);
        tm = 1'b0;
        wait_clock(9);
        vin = -0.37;
        wait_clock(9);

        // both comparator outputs high for a whole conversion: d=0 at every
        // step, no reference switched (refp/refn checked above), code 128
        both_high = 1'b1;
        wait_clock(9);
        both_high = 1'b0;

        // TM: the comparator changes after d0 is taken; clock 2 must still
        // switch the reference from d0 (raw), not from the live comparator
        tm = 1'b1;
        vin = -0.7;
        wait_clock(9);
        wait_clock(1);
        swapped = 1'b1;
        wait_clock(3);
        swapped = 1'b0;
        tm = 1'b0;
        wait_clock(9);

        // reset in mid-conversion (clock 5), asserted between edges
        vin = 0.81;
        wait_clock(5);
        #20 rst_n = 1'b0;
        #0.1;
        check("async reset in mid-conversion",
              {sample, fb, refp, refn, trk_a, trk_b, route_a, eoc}
              == 8'b00001100 && code == 8'd0 && raw == 2'b00);
        #230 rst_n = 1'b1;
        vin = -0.81;
        wait_clock(9);
        vin = 0.07;
        wait_clock(9);

        // reset during a TM frame
        tm = 1'b1;
        wait_clock(9);
        wait_clock(2);
        #20 rst_n = 1'b0;
        #0.1;
        check("async reset in TM frame",
              {sample, fb, refp, refn, trk_a, trk_b, route_a, eoc}
              == 8'b00001100 && code == 8'd0 && raw == 2'b00);
        #100 rst_n = 1'b1;
        tm = 1'b0;
        vin = 0.55;
        wait_clock(9);

        check($sformatf("%0d conversions checked", n_conv), n_conv == 22);
        check($sformatf("%0d TM frames checked", n_tm), n_tm == 10);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: timeout");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish;
    end

endmodule
