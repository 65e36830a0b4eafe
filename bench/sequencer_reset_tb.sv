// Reset testbench for the arming sequencer, with inputs unknown before and during reset.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int CASES = 4;
    localparam int RUN_CYCLES = 40;      // after release, longer than the 24-clock limit

    // CASES
    // power_on        RST_N low and PD low from time zero, clock running
    // unknown_inputs  RST_N, PD and CLK unknown for the first nanoseconds
    // power_down      PD high from time zero with RST_N high
    // no_clock        RST_N low from time zero and no clock until after the reset is settled
    string names [CASES] = '{"power_on", "unknown_inputs", "power_down", "no_clock"};
    realtime settled [CASES] = '{1.0, 11.0, 1.0, 1.0};        // reset asserted with known levels
    realtime release_at [CASES] = '{105.0, 125.0, 105.0, 245.0};
    realtime clock_on [CASES] = '{0.0, 10.0, 0.0, 200.0};

    logic [CASES-1:0] clk, rst_n, pd, bias_ok, flag;
    logic [CASES-1:0] hold, fire, clr, ready, fail;
    int unknown [CASES];
    bit armed [CASES];

    for (genvar i = 0; i < CASES; i++) begin : run
        sequencer dut (
            .CLK(clk[i]), .RST_N(rst_n[i]), .PD(pd[i]), .BIAS_OK(bias_ok[i]), .FLAG(flag[i]),
            .HOLD(hold[i]), .FIRE(fire[i]), .CLR(clr[i]), .READY(ready[i]), .FAIL(fail[i])
        );

        // CLOCK
        initial begin
            clk[i] = (i == 1) ? 1'bx : 1'b0;
            #(clock_on[i]);
            clk[i] = 1'b0;
            forever #10 clk[i] = ~clk[i];
        end

        // RESET AND INPUTS
        initial begin
            case (i)
                0: begin rst_n[i] = 1'b0; pd[i] = 1'b0; bias_ok[i] = 1'bx; flag[i] = 1'bz; end
                1: begin rst_n[i] = 1'bx; pd[i] = 1'bz; bias_ok[i] = 1'bz; flag[i] = 1'bx; end
                2: begin rst_n[i] = 1'b1; pd[i] = 1'b1; bias_ok[i] = 1'bx; flag[i] = 1'bx; end
                3: begin rst_n[i] = 1'b0; pd[i] = 1'b0; bias_ok[i] = 1'bx; flag[i] = 1'bz; end
            endcase
            if (i == 1) begin
                #3 rst_n[i] = 1'b0;
                #4 pd[i] = 1'b0;
            end

            // the macro's outputs become known a little before release
            #(release_at[i] - $realtime - 5.0);
            bias_ok[i] = 1'b0;
            flag[i] = 1'b0;
            #5;
            if (i == 2) pd[i] = 1'b0;
            else        rst_n[i] = 1'b1;
        end

        // MACRO STAND-IN
        // BIAS_OK comes 60 ns after release, and the test charge sets FLAG 3 ns after FIRE rises.
        // CLR clears FLAG after 1 ns.
        initial begin
            #(release_at[i] + 60.0);
            bias_ok[i] = 1'b1;
        end

        always @(posedge fire[i]) if ($realtime > release_at[i]) #3 flag[i] = 1'b1;
        always @(posedge clr[i])  if ($realtime > release_at[i]) #1 flag[i] = 1'b0;

        // OUTPUT CHECK
        // Every output is sampled each 5 ns once the reset is asserted with known levels.
        initial begin
            logic [4:0] outputs;
            #(settled[i]);
            while ($realtime < release_at[i] + 20.0 * RUN_CYCLES) begin
                outputs = {hold[i], fire[i], clr[i], ready[i], fail[i]};
                for (int b = 0; b < $bits(outputs); b++)
                    if ($isunknown(outputs[b])) unknown[i]++;
                if (ready[i] === 1'b1) armed[i] = 1'b1;
                #5;
            end
        end
    end

    // REPORT
    initial begin
        int total;
        #(1000.0 + 20.0 * RUN_CYCLES);
        total = 0;
        for (int i = 0; i < CASES; i++) begin
            $display("case %s x_or_z %0d ready %0d", names[i], unknown[i], armed[i]);
            total += unknown[i];
        end
        $display("cases %0d x_or_z %0d", CASES, total);
        $finish;
    end

endmodule
