// Self-checking testbench of B4 (seq.v), run with Icarus Verilog (iverilog -g2012, vvp).
// The expected outputs of step n come from the sine, not from the RTL's table:
//   level k(n) = round(8/pi * asin(|sin(2 pi n/16)|)), the branch whose weight sin(k pi/8)
//   equals |sin(2 pi n/16)| (the thesis's eq. 3.11-3.12);
//   sign = 1 when sin(2 pi (n + 1/2)/16) > 0 (the half period that step n opens);
//   frame = 1 when n mod 16 = 0.
// Step n is the output after n rising clock edges since reset was released.
// Prints only `CHECK <name> PASS`, `CHECK <name> FAIL <detail>` and a last `TB DONE <checks> <failed>`.
`timescale 1ns/1ps

module seq_tb;
    localparam real PI = 3.14159265358979323846;
    localparam integer PERIODS = 3;
    localparam integer NSAMP = 16 * PERIODS;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    wire sel1, sel2, sel3, sel4, sign, frame;

    seq dut (.clk(clk), .rst_n(rst_n), .sel1(sel1), .sel2(sel2), .sel3(sel3), .sel4(sel4),
             .sign(sign), .frame(frame));

    always #5 clk = ~clk;   // 10 ns period; rising edges at 5, 15, 25, ... ns

    integer n_checks = 0;
    integer n_failed = 0;

    function automatic integer exp_level(input integer n);
        real s;
        begin
            s = $sin(2.0 * PI * n / 16.0);
            if (s < 0.0) s = -s;
            if (s > 1.0) s = 1.0;
            exp_level = $rtoi(8.0 / PI * $asin(s) + 0.5);
        end
    endfunction

    function automatic integer exp_sign(input integer n);
        exp_sign = ($sin(2.0 * PI * (n + 0.5) / 16.0) > 0.0) ? 1 : 0;
    endfunction

    function automatic integer exp_frame(input integer n);
        exp_frame = (n % 16 == 0) ? 1 : 0;
    endfunction

    // the six outputs as a string and as expected for step n
    function automatic string got_str();
        got_str = $sformatf("sel1..4=%b%b%b%b sign=%b frame=%b", sel1, sel2, sel3, sel4, sign, frame);
    endfunction

    function automatic string exp_str(input integer n);
        integer k;
        begin
            k = exp_level(n);
            exp_str = $sformatf("sel1..4=%b%b%b%b sign=%0d frame=%0d", k == 1, k == 2, k == 3,
                                k == 4, exp_sign(n), exp_frame(n));
        end
    endfunction

    // 1 when all six outputs are those of step n (x or z never match)
    function automatic integer outputs_are(input integer n);
        integer k;
        begin
            k = exp_level(n);
            outputs_are = (sel1 === (k == 1)) && (sel2 === (k == 2)) && (sel3 === (k == 3))
                          && (sel4 === (k == 4)) && (sign === (exp_sign(n) == 1))
                          && (frame === (exp_frame(n) == 1));
        end
    endfunction

    task automatic report(input string name, input integer ok, input string detail);
        begin
            n_checks = n_checks + 1;
            if (ok) begin
                $display("CHECK %0s PASS", name);
            end else begin
                n_failed = n_failed + 1;
                $display("CHECK %0s FAIL %0s", name, detail);
            end
        end
    endtask

    // samples of steps 0 .. NSAMP-1 after the first reset
    reg s_sel1 [0:NSAMP-1];
    reg s_sel2 [0:NSAMP-1];
    reg s_sel3 [0:NSAMP-1];
    reg s_sel4 [0:NSAMP-1];
    reg s_sign [0:NSAMP-1];
    reg s_frame [0:NSAMP-1];

    integer i, ok, k, nsel, run, nruns, pulses;
    string detail;
    reg level_now;

    initial begin
        // reset asserted at 1 ns (before the first edge) and held over three rising edges: the
        // outputs show step 0 throughout
        ok = 1; detail = "";
        #1 rst_n = 1'b0;
        #1;
        for (i = 0; i < 3; i = i + 1) begin
            if (ok && !outputs_are(0)) begin
                ok = 0;
                detail = $sformatf("while reset held, edge %0d: got %0s, want %0s", i, got_str(), exp_str(0));
            end
            @(posedge clk); #1;
        end
        if (ok && !outputs_are(0)) begin
            ok = 0;
            detail = $sformatf("while reset held: got %0s, want %0s", got_str(), exp_str(0));
        end
        report("reset_held_at_step0", ok, detail);

        // release at a falling edge; sample each step between edges
        @(negedge clk);
        rst_n = 1'b1;
        for (i = 0; i < NSAMP; i = i + 1) begin
            if (i > 0) @(negedge clk);
            s_sel1[i] = sel1; s_sel2[i] = sel2; s_sel3[i] = sel3; s_sel4[i] = sel4;
            s_sign[i] = sign; s_frame[i] = frame;
            if (i == 0) detail = "";
            if (!outputs_are(i) && detail == "")
                detail = $sformatf("step %0d: got %0s, want %0s", i, got_str(), exp_str(i));
        end
        report("sequence_3_periods", detail == "", detail);

        // one select per step with a branch, exactly the expected one; none at level 0
        ok = 1; detail = "";
        for (i = 0; i < NSAMP; i = i + 1) begin
            k = exp_level(i);
            nsel = (s_sel1[i] === 1'b1) + (s_sel2[i] === 1'b1) + (s_sel3[i] === 1'b1)
                   + (s_sel4[i] === 1'b1);
            level_now = (k == 1) ? s_sel1[i] : (k == 2) ? s_sel2[i] : (k == 3) ? s_sel3[i]
                        : (k == 4) ? s_sel4[i] : 1'b0;
            if (ok && (nsel != (k != 0) || (k != 0 && level_now !== 1'b1))) begin
                ok = 0;
                detail = $sformatf("step %0d: %0d selects high (sel1..4=%b%b%b%b), want branch %0d alone",
                                   i, nsel, s_sel1[i], s_sel2[i], s_sel3[i], s_sel4[i], k);
            end
        end
        report("one_select_per_step", ok, detail);

        // sign: the clock divided by 16, high for steps 0-7, low for 8-15: over the samples,
        // runs of exactly 8 steps that alternate, starting high at step 0
        ok = 1; detail = ""; run = 1; nruns = 0;
        if (s_sign[0] !== 1'b1) begin
            ok = 0;
            detail = $sformatf("sign %b at step 0, want 1", s_sign[0]);
        end
        for (i = 1; i <= NSAMP; i = i + 1) begin
            if (i == NSAMP || s_sign[i] !== s_sign[i - 1]) begin
                nruns = nruns + 1;
                if (ok && (run != 8 || s_sign[i - 1] === 1'bx || s_sign[i - 1] === 1'bz)) begin
                    ok = 0;
                    detail = $sformatf("a run of sign=%b of %0d clocks ending at step %0d, want 8",
                                       s_sign[i - 1], run, i - 1);
                end
                run = 1;
            end else begin
                run = run + 1;
            end
        end
        if (ok && nruns != 2 * PERIODS) begin
            ok = 0;
            detail = $sformatf("%0d runs of sign in %0d clocks, want %0d", nruns, NSAMP, 2 * PERIODS);
        end
        report("sign_divide_by_16", ok, detail);

        // frame: one pulse of one clock per 16 clocks, at steps 0, 16, 32
        ok = 1; detail = ""; pulses = 0;
        for (i = 0; i < NSAMP; i = i + 1) begin
            if (s_frame[i] === 1'b1) pulses = pulses + 1;
            if (ok && s_frame[i] !== ((i % 16 == 0) ? 1'b1 : 1'b0)) begin
                ok = 0;
                detail = $sformatf("frame %b at step %0d", s_frame[i], i);
            end
        end
        if (ok && pulses != PERIODS) begin
            ok = 0;
            detail = $sformatf("%0d frame pulses in %0d clocks, want %0d", pulses, NSAMP, PERIODS);
        end
        report("frame_one_per_16", ok, detail);

        // reset asserted mid-period (step 11 of the next period: sign 0, frame 0, branch 3),
        // 2 ns after a rising edge: the outputs show step 0 at once, with no clock edge
        repeat (11) @(negedge clk);   // the samples ended at step 47: now step 58 = 16*3 + 10
        @(posedge clk); #2;
        ok = 1; detail = "";
        if (!outputs_are(11)) begin
            ok = 0;
            detail = $sformatf("before the reset, step 11: got %0s, want %0s", got_str(), exp_str(11));
        end
        rst_n = 1'b0;
        #0.1;
        if (ok && !outputs_are(0)) begin
            ok = 0;
            detail = $sformatf("0.1 ns after reset, no clock edge: got %0s, want %0s", got_str(), exp_str(0));
        end
        report("async_reset_mid_period", ok, detail);

        // the sequence restarts from step 0: reset held over two rising edges, released at a
        // falling edge, then one whole period and the first step of the next
        ok = 1; detail = "";
        repeat (2) begin
            @(posedge clk); #1;
            if (ok && !outputs_are(0)) begin
                ok = 0;
                detail = $sformatf("reset held: got %0s, want %0s", got_str(), exp_str(0));
            end
        end
        @(negedge clk);
        rst_n = 1'b1;
        for (i = 0; i <= 16; i = i + 1) begin
            if (i > 0) @(negedge clk);
            if (ok && !outputs_are(i)) begin
                ok = 0;
                detail = $sformatf("step %0d after release: got %0s, want %0s", i, got_str(), exp_str(i));
            end
        end
        report("restart_after_reset", ok, detail);

        $display("TB DONE %0d %0d", n_checks, n_failed);
        $finish(0);
    end
endmodule
