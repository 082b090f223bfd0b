`timescale 1ns / 1ps

module counter_tb;

    reg        clk = 1'b0;
    reg        reset_n = 1'b0;
    reg        step = 1'b0;
    reg        up = 1'b0;
    reg        down = 1'b0;
    wire [5:0] q;

    integer checks = 0;
    integer errors = 0;
    integer code;
    reg [5:0] previous;

    counter dut (
        .CLK(clk),
        .RESET_N(reset_n),
        .STEP(step),
        .UP(up),
        .DOWN(down),
        .Q(q)
    );

    task check(input [5:0] expected, input [8*40:1] label);
        begin
            checks = checks + 1;
            if (q !== expected) begin
                errors = errors + 1;
                $display("error: %0s: Q = %0d, expected %0d at %0d ns", label, q, expected, $time);
            end
        end
    endtask

    // 1 MHz clock, sampled 10 ns after each edge
    task rise;
        begin
            #490 clk = 1'b1;
            #10;
        end
    endtask

    task fall;
        begin
            #490 clk = 1'b0;
            #10;
        end
    endtask

    task flags(input step_level, input up_level, input down_level);
        begin
            step = step_level;
            up = up_level;
            down = down_level;
        end
    endtask

    task hold(input integer count, input [5:0] expected, input [8*40:1] label);
        repeat (count) begin
            rise;
            check(expected, label);
            fall;
            check(expected, label);
        end
    endtask

    initial begin
        // reset without a clock edge
        #100 check(6'd32, "reset");
        reset_n = 1'b1;
        #100 check(6'd32, "reset released");

        // steps on the falling edge only
        flags(1, 1, 0);
        rise;
        check(6'd32, "no step on the rising edge");
        fall;
        check(6'd33, "step on the falling edge");

        // up to the top end stop
        for (code = 34; code <= 63; code = code + 1) begin
            rise;
            fall;
            check(code, "count up");
        end
        hold(6, 6'd63, "end stop at 63");

        // down to the bottom end stop
        flags(1, 0, 1);
        for (code = 62; code >= 0; code = code - 1) begin
            rise;
            fall;
            check(code, "count down");
        end
        hold(6, 6'd0, "end stop at 0");

        // leave the bottom stop
        flags(1, 1, 0);
        rise;
        fall;
        check(6'd1, "leave the bottom stop");

        // STEP low ignores both flags
        flags(0, 1, 0);
        hold(4, 6'd1, "STEP low with UP");
        flags(0, 0, 1);
        hold(4, 6'd1, "STEP low with DOWN");

        // neither flag, and both together
        flags(1, 0, 0);
        hold(4, 6'd1, "STEP without a flag");
        flags(1, 1, 1);
        hold(4, 6'd1, "STEP with both flags");

        // asynchronous reset in the middle of CLK high
        rise;
        #200 reset_n = 1'b0;
        #10 check(6'd32, "reset while CLK is high");
        fall;
        flags(1, 1, 0);
        hold(3, 6'd32, "clock during reset");
        flags(0, 0, 0);
        #200 reset_n = 1'b1;

        // every bit toggles between 31 and 32
        previous = q;
        for (code = 0; code < 8; code = code + 1) begin
            if (code % 2 == 0)
                flags(1, 0, 1);
            else
                flags(1, 1, 0);
            rise;
            check(previous, "toggle, rising edge");
            fall;
            check(code % 2 == 0 ? 6'd31 : 6'd32, "toggle");
            checks = checks + 1;
            if ((q ^ previous) !== 6'b111111) begin
                errors = errors + 1;
                $display("error: toggle: Q went from %0d to %0d at %0d ns", previous, q, $time);
            end
            previous = q;
        end

        if (errors == 0) begin
            $display("PASS counter_tb: %0d checks", checks);
            $finish;
        end
        $display("FAIL counter_tb: %0d of %0d checks failed", errors, checks);
        $fatal(1, "counter_tb failed");
    end

endmodule
