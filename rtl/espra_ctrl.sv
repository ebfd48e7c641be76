// ESPRA controller: sequences the two switched-current cells of the 8-bit
// cyclic ADC and accumulates the 1.5-bit decisions into the output code.
//
// Reset
//   rst_n asserts asynchronously and releases synchronously through a two-flop
//   synchroniser. The rest of the logic is reset by the synchronised reset, so
//   after rst_n rises, two rising edges pass through the synchroniser and the
//   third rising edge starts clock 0 of the first frame.
//   In reset and until clock 0: sample=fb=refp=refn=0, trk_a=trk_b=1 (both
//   cells track zero signal), route_a=0, eoc=0, code=0, raw=0.
//
// Clock numbering
//   A 0..9 counter. "Clock n" is the clock period that begins with the rising
//   edge on which the registered outputs take their clock-n values. Every
//   output is a flop: no combinational path from an input to an output.
//   tm is sampled only at the edge that starts clock 0 and holds for the frame.
//
// Normal mode (tm=0): one conversion per 10 clocks
//   clock  sample fb  refp/refn  trk_a trk_b route_a  notes
//   0      1      0   0/0        1     1     0        input sampled, acc=0
//   1..7   0      1   d          1     1     0        one residue step each
//   8      0      0   0/0        1     1     0        eoc=1, code valid
//   9      0      0   0/0        1     1     0        track zero
//   The decision register d={dp,dn} takes the comparator at the edges that
//   start clocks 1..8 (d0..d7); raw=d. At each of those edges
//   acc <= 2*acc + d_k, d_k in {-1,0,+1}; at the edge starting clock 8,
//   C = acc in [-255,255] and code <= floor((C+256)/2).
//
// Test mode (tm=1): cell A read twice at the test pin (architecture, "Timing")
//   clock  sample fb  refp/refn  trk_a trk_b route_a  notes
//   0      1      0   0/0        1     1     0        A samples x0, B tracks A
//   1      0      0   0/0        0     0     1        A's held x0 out
//   2      0      1   d0         1     0     0        residue step into A
//   3      0      0   0/0        0     0     1        A's held residue out
//   4..9   0      0   0/0        1     1     0        idle
//   d0 is taken at the edge starting clock 1; raw holds d0 for the frame.
//   B holds x0 from clock 1 to clock 3 (its x2 copies feed clock 2's step).
//   Both readings leave cell A through the same route at the same pin
//   potential, so their ratio is the loop's x1/x0.
//   code and eoc are not updated (eoc=0).
//
// Decision encoding: dp=1 means d=+1, dn=1 means d=-1, neither means d=0.
// The comparator never raises both; if it did, dp&dn is treated as d=0, so
// no reference is switched and the accumulator adds 0.

module espra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic       dp,
    input  logic       dn,
    output logic [7:0] code,
    output logic       eoc,
    output logic [1:0] raw,      // raw[1]=dp register, raw[0]=dn register
    output logic       sample,
    output logic       fb,
    output logic       refp,
    output logic       refn,
    output logic       trk_a,
    output logic       trk_b,
    output logic       route_a
);

    // ---------------------------------------------------------------- reset
    logic [1:0] rst_sync;        // two flops: async assert, sync release
    logic       rst_q_n;         // synchronised reset for the rest

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_q_n = rst_sync[1];

    // ---------------------------------------------------------------- state
    logic              run;      // 0 until the edge that starts clock 0
    logic [3:0]        cnt;      // current clock number 0..9
    logic              tm_f;     // test mode of the current frame
    logic signed [9:0] acc;      // Horner accumulator, |acc| <= 255

    // Next-state values: everything below is decoded from these, then
    // registered, so each output takes its clock-n value at the edge that
    // starts clock n.
    logic [3:0]        cnt_nx;
    logic              tm_nx;
    logic              take_nx;  // this edge takes the comparator into d
    logic [1:0]        d_nx;     // {dp,dn} after this edge
    logic signed [9:0] dk_nx;    // that decision as -1/0/+1
    logic signed [9:0] acc_nx;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        [8:0] c_off;    // C + 256 in 1..511; bit 0 is dropped by floor
    /* verilator lint_on UNUSEDSIGNAL */

    always_comb begin
        cnt_nx  = (!run || cnt == 4'd9) ? 4'd0 : cnt + 4'd1;
        tm_nx   = (cnt_nx == 4'd0) ? tm : tm_f;
        take_nx = tm_nx ? (cnt_nx == 4'd1)
                        : (cnt_nx >= 4'd1 && cnt_nx <= 4'd8);
        d_nx    = take_nx ? {dp, dn} : raw;
        // both set is treated as d=0 (see the header)
        dk_nx   = (d_nx == 2'b10) ? 10'sd1 : (d_nx == 2'b01) ? -10'sd1 : 10'sd0;
        acc_nx  = (cnt_nx == 4'd0) ? 10'sd0
                : (take_nx && !tm_nx) ? (acc <<< 1) + dk_nx
                : acc;
    end

    assign c_off = acc_nx[8:0] + 9'd256;  // no wrap: C+256 is 1..511

    // Enables of the next clock, from the two tables in the header.
    logic sample_nx, fb_nx, trk_a_nx, trk_b_nx, route_a_nx;

    always_comb begin
        sample_nx  = (cnt_nx == 4'd0);
        if (tm_nx) begin
            fb_nx      = (cnt_nx == 4'd2);
            trk_a_nx   = !(cnt_nx == 4'd1 || cnt_nx == 4'd3);
            trk_b_nx   = !(cnt_nx >= 4'd1 && cnt_nx <= 4'd3);
            route_a_nx = (cnt_nx == 4'd1 || cnt_nx == 4'd3);
        end else begin
            fb_nx      = (cnt_nx >= 4'd1 && cnt_nx <= 4'd7);
            trk_a_nx   = 1'b1;
            trk_b_nx   = 1'b1;
            route_a_nx = 1'b0;
        end
    end

    // ------------------------------------------------------------ registers
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            run     <= 1'b0;
            cnt     <= 4'd0;
            tm_f    <= 1'b0;
            acc     <= 10'sd0;
            raw     <= 2'b00;
            code    <= 8'd0;
            eoc     <= 1'b0;
            sample  <= 1'b0;
            fb      <= 1'b0;
            refp    <= 1'b0;
            refn    <= 1'b0;
            trk_a   <= 1'b1;
            trk_b   <= 1'b1;
            route_a <= 1'b0;
        end else begin
            run     <= 1'b1;
            cnt     <= cnt_nx;
            tm_f    <= tm_nx;
            acc     <= acc_nx;
            // Normal mode: raw keeps d7 from clock 8 until the edge that
            // starts clock 1 of the next conversion. Test mode: raw keeps d0.
            raw     <= d_nx;
            sample  <= sample_nx;
            fb      <= fb_nx;
            refp    <= fb_nx && (d_nx == 2'b10);
            refn    <= fb_nx && (d_nx == 2'b01);
            trk_a   <= trk_a_nx;
            trk_b   <= trk_b_nx;
            route_a <= route_a_nx;
            if (!tm_nx && cnt_nx == 4'd8) begin
                code <= c_off[8:1];          // floor((C+256)/2)
                eoc  <= 1'b1;
            end else begin
                eoc  <= 1'b0;
            end
        end
    end

endmodule
