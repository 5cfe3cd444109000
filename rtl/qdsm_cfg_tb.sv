// Self-checking testbench of qdsm_cfg setting the model's bank codes.
`timescale 1ps / 100fs

module qdsm_cfg_tb;

    localparam int PERIOD = 15625;      // 64 MHz
    localparam int PHASE_STEP = 125;
    localparam int PHASES = PERIOD / PHASE_STEP;
    localparam int HIGH_PERIODS = 5;
    localparam int LOW_PERIODS = 3;
    localparam real TOLERANCE = 1e-9;   // relative, on the zeros

    // RTL flops have no setup or hold window, so a LOAD edge that falls inside the first
    // synchroniser flop's window is moved to just after the CLK edge (seen a cycle late) or
    // just before it (seen at once), and both outcomes are run. The window covers the setup
    // and hold of sg13g2_dfrbp_1 at the slow corner with the slowest tabulated input slope.
    localparam int SETUP = 1000;
    localparam int HOLD = 500;

    typedef struct {
        logic [6:0] code1;
        logic [6:0] code2;
        real zero1_hz;
        real zero2_hz;
    } pair_t;

    typedef struct {
        longint cycle;
        pair_t  pair;
    } change_t;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       LOAD = 1'b0;
    logic [6:0] CODE1 = 7'h55;
    logic [6:0] CODE2 = 7'h2a;
    logic [6:0] C1, C2;
    logic       dout_i, dout_q;
    real        zero1_hz, zero2_hz;

    qdsm_cfg dut (.*);

    qdsm_model model (
        .clk(CLK), .in_i(0.0), .in_q(0.0), .code1(C1), .code2(C2),
        .dout_i, .dout_q, .zero1_hz, .zero2_hz
    );

    pair_t   reset_pair;
    pair_t   pairs[$];
    pair_t   expected;
    change_t changes[$];
    longint  cycle = 0;
    int      failures = 0;
    int      checks = 0;
    int      loads = 0;
    string   context_text = "reset";

    // CLOCK AND CYCLE COUNT
    initial forever #(PERIOD / 2.0) CLK = ~CLK;

    always @(posedge CLK) cycle <= cycle + 1;

    // CHECKS
    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit near(real value, real target);
        return magnitude(value - target) <= TOLERANCE * (magnitude(target) > 1.0 ? magnitude(target) : 1.0);
    endfunction

    task automatic check(string where);
        checks++;
        if (C1 !== expected.code1 || C2 !== expected.code2
                || !near(zero1_hz, expected.zero1_hz) || !near(zero2_hz, expected.zero2_hz)) begin
            failures++;
            $display("failure at %.3f ns (%s, %s): C1 %0d C2 %0d zero1 %.6g Hz zero2 %.6g Hz, expected %0d %0d %.6g Hz %.6g Hz",
                     $realtime / 1000.0, where, context_text, C1, C2, zero1_hz, zero2_hz,
                     expected.code1, expected.code2, expected.zero1_hz, expected.zero2_hz);
        end
    endtask

    // Outputs are compared in the middle of every period, after the changes due at or before the
    // last CLK edge are applied to the expected pair.
    always @(negedge CLK) begin
        while (changes.size() > 0 && changes[0].cycle <= cycle) expected = changes.pop_front().pair;
        check("mid-period");
    end

    function automatic bit in_window(int phase);
        return phase >= -SETUP && phase <= HOLD;
    endfunction

    // STIMULUS FILE
    // One code pair a line with the zeros the model must show for it: "code1 code2 zero1 zero2".
    // The first line is the reset pair.
    task automatic read_pairs(string file);
        int handle, count;
        int code1, code2;
        real zero1, zero2;
        pair_t pair;

        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "can't open the pair file %s", file);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%d %d %f %f\n", code1, code2, zero1, zero2);
            if (count == -1) break;
            if (count != 4 || code1 < 0 || code1 > 127 || code2 < 0 || code2 > 127)
                $fatal(1, "unreadable line %0d of %s", pairs.size() + 1, file);
            pair.code1 = 7'(code1);
            pair.code2 = 7'(code2);
            pair.zero1_hz = zero1;
            pair.zero2_hz = zero2;
            pairs.push_back(pair);
        end
        $fclose(handle);
        if (pairs.size() < 2) $fatal(1, "%s needs the reset pair and at least one more", file);
        reset_pair = pairs.pop_front();
    endtask

    // ONE LOAD
    // Called in the middle of the period before edge E. LOAD rises at E + phase with the codes,
    // stays high five periods and low three, and the codes are inverted while it is low, so a
    // capture outside the high time takes a wrong pair. The first flop samples LOAD at E or
    // E + 1, and the codes must change two edges later.
    task automatic load(pair_t pair, int phase, bit late);
        int  pin = phase;
        longint edge_cycle = cycle + 1;
        change_t change;

        if (in_window(phase)) pin = late ? (phase > 1 ? phase : 1) : (phase < -1 ? phase : -1);
        change.cycle = edge_cycle + (pin < 0 ? 0 : 1) + 2;
        change.pair = pair;
        changes.push_back(change);
        loads++;

        fork
            begin
                #(PERIOD / 2.0 + phase);
                CODE1 = pair.code1;
                CODE2 = pair.code2;
                #(HIGH_PERIODS * PERIOD);
                CODE1 = ~pair.code1;
                CODE2 = ~pair.code2;
            end
            begin
                #(PERIOD / 2.0 + pin);
                LOAD = 1'b1;
                #(HIGH_PERIODS * PERIOD);
                LOAD = 1'b0;
            end
            #((HIGH_PERIODS + LOW_PERIODS) * PERIOD);
        join
    endtask

    // SEQUENCE
    string file;
    int    phases = 0;
    int    settings = 0;

    initial begin
        if (!$value$plusargs("pairs=%s", file)) $fatal(1, "no +pairs=FILE");
        read_pairs(file);
        expected = reset_pair;

        // reset from power-up, then release
        #100 RST_N = 1'b0;
        repeat (4) @(negedge CLK);
        #3000 RST_N = 1'b1;
        repeat (4) @(negedge CLK);

        // phase sweep over a whole period, both outcomes inside the window
        for (int index = 0; index < PHASES; index++) begin
            automatic int phase = (index - PHASES / 2) * PHASE_STEP;
            phases++;
            for (int late = 1; late >= 0; late--) begin
                if (late == 0 && !in_window(phase)) continue;
                settings++;
                context_text = $sformatf("LOAD at %0d ps", phase);
                if (in_window(phase) && late != 0) context_text = {context_text, ", seen late"};
                else if (in_window(phase)) context_text = {context_text, ", seen on time"};
                foreach (pairs[item]) load(pairs[item], phase, late[0]);
            end
        end

        // asynchronous reset between edges
        context_text = "reset mid-run";
        #3000 RST_N = 1'b0;
        changes.delete();
        expected = reset_pair;
        #1;
        check("reset asserted");
        repeat (3) @(negedge CLK);
        #3000 RST_N = 1'b1;
        repeat (4) @(negedge CLK);
        context_text = "after reset";
        foreach (pairs[item]) load(pairs[item], 0, 1'b1);

        // codes toggling with LOAD low
        context_text = "codes toggling without LOAD";
        repeat (256) begin
            #(PERIOD / 4.0 + 1000);
            CODE1 = 7'($urandom);
            CODE2 = 7'($urandom);
        end
        @(negedge CLK);
        #1;

        $display("%0d loads of %0d code pairs at %0d phases of LOAD (%0d settings with both outcomes inside the window), %0d checks",
                 loads, pairs.size(), phases, settings, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
