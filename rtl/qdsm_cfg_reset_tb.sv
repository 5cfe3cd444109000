// Reset test of qdsm_cfg, counting unknown output bits after reset whatever the inputs hold.
`timescale 1ns / 1ps

module qdsm_cfg_reset_tb;

    localparam real PERIOD = 15.625;
    localparam int  CODE_PATTERNS = 6;

    localparam logic [3:0] STATES = 4'bzx10;   // by index: 0, 1, X, Z

    function automatic logic [6:0] code(int pattern);
        case (pattern % CODE_PATTERNS)
            0: return 7'b0000000;
            1: return 7'b1111111;
            2: return 7'bxxxxxxx;
            3: return 7'bzzzzzzz;
            4: return 7'b01xz01x;
            default: return 7'bz10xz1x;
        endcase
    endfunction

    int unknown_outputs = 0;
    int checks = 0;
    int cases = 0;

    task automatic check(string name, logic [6:0] c1, logic [6:0] c2, string where);
        int count = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            if (c1[bit_index] !== 1'b0 && c1[bit_index] !== 1'b1) count++;
            if (c2[bit_index] !== 1'b0 && c2[bit_index] !== 1'b1) count++;
        end
        checks++;
        if (count > 0) begin
            unknown_outputs += count;
            $display("unknown output at %.3f ns (%s, %s): C1 %b C2 %b", $realtime, name, where, c1, c2);
        end
    endtask

    // ONE INSTANCE A CASE
    // RST_N starts at each state and is asserted, while CLK, LOAD and the codes sit at each pattern
    // and CLK and LOAD pass through X and Z. After release CLK runs and LOAD is low, and the codes
    // keep their pattern.
    for (genvar reset_state = 0; reset_state < 4; reset_state++) begin : reset_case
        for (genvar clock_state = 0; clock_state < 4; clock_state++) begin : clock_case
            for (genvar load_state = 0; load_state < 4; load_state++) begin : load_case
                for (genvar code_pattern = 0; code_pattern < CODE_PATTERNS; code_pattern++) begin : code_case
                    logic       clk, rst_n, load;
                    logic [6:0] code1, code2;
                    wire  [6:0] c1, c2;
                    string      name;

                    qdsm_cfg dut (
                        .CLK(clk), .RST_N(rst_n), .LOAD(load), .CODE1(code1), .CODE2(code2),
                        .C1(c1), .C2(c2)
                    );

                    initial begin
                        name = $sformatf("RST_N %b then 0, CLK %b, LOAD %b, CODE1 %b, CODE2 %b",
                                         STATES[reset_state], STATES[clock_state], STATES[load_state],
                                         code(code_pattern), code(code_pattern + 2));
                        cases++;
                        rst_n = STATES[reset_state];
                        clk = STATES[clock_state];
                        load = STATES[load_state];
                        code1 = code(code_pattern);
                        code2 = code(code_pattern + 2);

                        // asserted
                        #10 rst_n = 1'b0;
                        #1 check(name, c1, c2, "reset asserted");
                        for (int step = 0; step < 4; step++) begin
                            #5 clk = STATES[step];
                            load = STATES[(step + load_state) % 4];
                            #1 check(name, c1, c2, "reset held, CLK and LOAD moving");
                        end
                        #5 clk = STATES[clock_state];
                        load = STATES[load_state];
                        #5 check(name, c1, c2, "reset held");

                        // released with LOAD low
                        clk = 1'b0;
                        load = 1'b0;
                        #5 rst_n = 1'b1;
                        repeat (8) begin
                            #(PERIOD / 2) clk = 1'b1;
                            #(PERIOD / 2) clk = 1'b0;
                            check(name, c1, c2, "released");
                        end
                    end
                end
            end
        end
    end

    initial begin
        #1000;
        $display("%0d cases, %0d checks", cases, checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
