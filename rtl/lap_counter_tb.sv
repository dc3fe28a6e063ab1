`timescale 1ns / 1ps

module lap_counter_tb;

    logic       lap = 1'b0;
    logic       clear_n = 1'b1;
    logic [7:0] count;
    int         passed = 0;
    int         failed = 0;

    lap_counter dut (.lap(lap), .clear_n(clear_n), .count(count));

    // Laps as 0.4 ns pulses at the fastest ring period
    task automatic run_laps(input int laps);
        repeat (laps) begin
            #1.8 lap = 1'b1;
            #0.4 lap = 1'b0;
        end
        #1;
    endtask

    task automatic clear();
        #1 clear_n = 1'b0;
        #1 clear_n = 1'b1;
        #1;
    endtask

    task automatic check(input string name, input logic [7:0] expected);
        if (!$isunknown(count) && count === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: count = %b, expected %0d", name, count, expected);
        end
    endtask

    initial begin
        clear();
        check("after clear", 8'd0);

        run_laps(1);
        check("1 lap", 8'd1);

        clear();
        run_laps(5);
        check("5 laps", 8'd5);

        clear();
        run_laps(100);
        check("100 laps", 8'd100);

        clear();
        check("clear after 100", 8'd0);
        run_laps(300);
        check("300 laps saturate", 8'd255);

        clear();
        check("clear after saturation", 8'd0);

        // $stop under vvp -N exits with code 1 and prints nothing, so the
        // summary stays the last line of the log.
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
