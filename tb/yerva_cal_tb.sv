// Quick self-checking testbench for yerva_cal with a behavioural comparator.
`timescale 1ns/1ps

module yerva_cal_tb;

    localparam real PERIOD     = 25.0;
    localparam real SETTLE     = 45.0;   // amplitude settling after a code change
    localparam int  NEVER      = 16;
    localparam int  MAX_CYCLES = 80;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'b0;
    logic [2:0] bank = 3'd0;
    logic       decide = 1'b0;
    logic       tailon, clken, done, fail;
    logic [3:0] code;
    logic [2:0] bankq;

    int  trip = NEVER;
    real code_time = 0.0;
    int  trip_codes[6] = '{0, 1, 5, 9, 12, 14};
    int  starts = 0;
    int  passed = 0;
    int  failed = 0;

    yerva_cal dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .BANK(bank), .DECIDE(decide),
        .TAILON(tailon), .CODE(code), .BANKQ(bankq), .CLKEN(clken),
        .DONE(done), .FAIL(fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR MODEL
    // It trips only once the amplitude has had SETTLE ns at a code at or above
    // the trip code, so a decision taken too early reads low.
    always @(code) code_time = $realtime;

    always @(negedge clk)
        if (clken)
            decide <= #1 (tailon && code >= trip && $realtime - code_time >= SETTLE);

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (code %0d done %b fail %b bankq %0d)",
                     $time, what, code, done, fail, bankq);
        end
    endtask

    task automatic check_idle(input string what);
        check(tailon === 1'b0 && code === 4'd0 && clken === 1'b0 &&
              done === 1'b0 && fail === 1'b0, what);
    endtask

    // Continuous checks are counted as failures only, to keep the totals readable.
    always @(clken)
        if (rst_n && clk !== 1'b1) begin
            failed++;
            $display("FAIL at %0t: CLKEN moved while CLK was low", $time);
        end

    always @(negedge clk)
        if ($time > 0) begin
            if (^{tailon, code, bankq, clken, done, fail} === 1'bx) begin
                failed++;
                $display("FAIL at %0t: unknown output", $time);
            end
            if (!tailon && code != 4'd0) begin
                failed++;
                $display("FAIL at %0t: code %0d with the tail off", $time, code);
            end
            if (clken && (done || !tailon)) begin
                failed++;
                $display("FAIL at %0t: comparator clock outside the search", $time);
            end
        end

    always @(posedge tailon) starts++;

    // A sequence that waits on an edge that never comes must still end in a failure.
    initial begin
        #20us;
        $display("FAIL at %0t: watchdog, bench stalled", $time);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "yerva_cal_tb stalled");
    end

    // SEQUENCES
    task automatic wait_done(output real done_time);
        fork : wait_block
            @(posedge done);
            repeat (MAX_CYCLES) @(posedge clk);
        join_any
        disable wait_block;
        done_time = $realtime;
        #1;
    endtask

    task automatic calibrate(input int trip_code, input logic [2:0] bank_code);
        real en_time, search_start, done_time;

        en = 1'b0;
        repeat (4) @(posedge clk);
        #3 trip = trip_code;
        bank = bank_code;
        en = 1'b1;
        en_time = $realtime;
        @(posedge tailon);
        search_start = $realtime;
        check(search_start - en_time == 3.0 * PERIOD - 3.0,
              $sformatf("trip %0d: search starts on the third edge after EN", trip_code));
        wait_done(done_time);
        check(done === 1'b1, $sformatf("trip %0d: DONE asserted", trip_code));
        check(clken === 1'b0, $sformatf("trip %0d: comparator clock stopped", trip_code));
        check(bankq === bank_code, $sformatf("trip %0d: bank %0d sampled", trip_code, bank_code));
        if (trip_code < 15) begin
            check(code === trip_code + 1 && fail === 1'b0,
                  $sformatf("trip %0d: code %0d, no FAIL", trip_code, trip_code + 1));
            check(done_time - search_start == 3.0 * PERIOD * (trip_code + 1),
                  $sformatf("trip %0d: three cycles a code", trip_code));
        end else begin
            check(code === 4'd15 && fail === 1'b1,
                  $sformatf("trip %0d: code 15 with FAIL", trip_code));
        end
    endtask

    initial begin
        real done_time;

        $timeformat(-9, 1, " ns", 10);

        // RESET
        #2 rst_n = 1'b0;
        #5 check_idle("idle in reset");
        check(bankq === 3'd0, "bank register cleared in reset");
        #20 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #1 check_idle("idle with EN low");
        check(starts == 0, "no calibration with EN low after reset");

        // TRIP CODES
        foreach (trip_codes[i])
            calibrate(trip_codes[i], 3'(i + 1));
        calibrate(15, 3'd4);
        calibrate(NEVER, 3'd6);

        // BANK AFTER DONE
        calibrate(6, 3'd3);
        bank = 3'd5;
        repeat (10) @(posedge clk);
        #1 check(bankq === 3'd3 && code === 4'd7 && done === 1'b1, "BANK changed after DONE is ignored");

        // ONE-CLOCK LOW ON EN
        @(negedge clk) en = 1'b0;
        @(negedge clk) en = 1'b1;
        repeat (6) @(posedge clk);
        #1 check(done === 1'b1 && code === 4'd7 && tailon === 1'b1, "a one-clock low on EN is ignored");

        // FALLING EN
        en = 1'b0;
        repeat (4) @(posedge clk);
        #1 check_idle("falling EN returns to idle");
        check(bankq === 3'd3, "bank held after falling EN");

        en = 1'b1;
        trip = 8;
        bank = 3'd2;
        repeat (12) @(posedge clk);
        en = 1'b0;
        repeat (4) @(posedge clk);
        #1 check_idle("falling EN during the search returns to idle");

        // EN HIGH AT RESET RELEASE
        #5 rst_n = 1'b0;
        en = 1'b1;
        trip = 4;
        bank = 3'd7;
        #1 check_idle("asynchronous reset with no clock edge");
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        wait_done(done_time);
        check(done === 1'b1 && code === 4'd5 && bankq === 3'd7, "EN high at reset release calibrates");

        // RESET PULSE WITH EN HIGH
        trip = 10;
        bank = 3'd1;
        #5 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #1 check_idle("reset pulse after DONE clears the outputs");
        wait_done(done_time);
        check(done === 1'b1 && code === 4'd11 && bankq === 3'd1, "reset pulse after DONE restarts");

        trip = 3;
        bank = 3'd6;
        #5 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        @(posedge tailon);
        repeat (7) @(posedge clk);
        #5 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #1 check_idle("reset pulse during the search clears the outputs");
        wait_done(done_time);
        check(done === 1'b1 && code === 4'd4 && bankq === 3'd6 && fail === 1'b0,
              "reset pulse during the search restarts");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "yerva_cal_tb failed");
        $finish;
    end

endmodule
