// Testbench for the yerva_cal RTL against amplitude tables from the model and from tests/cases.
`timescale 1ns/1ps

module yerva_cal_model_tb;

    localparam real PERIOD       = 25.0;
    localparam int  CODES        = 16;
    localparam int  TOP          = CODES - 1;
    localparam int  DWELL        = 3;
    localparam int  SYNC_CLOCKS  = 4;                      // EN edge to the search's start or stop
    localparam int  SEARCH_LIMIT = DWELL * CODES + 4;
    localparam int  HOLD_CLOCKS  = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [2:0] bank = 3'd0;
    logic       decide = 1'b0;
    logic       tailon, clken, done, fail;
    logic [3:0] code;
    logic [2:0] bankq;

    yerva_cal dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .BANK(bank), .DECIDE(decide),
        .TAILON(tailon), .CODE(code), .BANKQ(bankq), .CLKEN(clken),
        .DONE(done), .FAIL(fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // TABLE ROWS
    string row_where[$];
    string row_corner[$];
    real   row_trip[$];
    real   row_amplitude[$];   // CODES values a row
    string fields[$];

    int    failures = 0;
    int    checks = 0;
    string where = "setup";

    // COMPARATOR STAND-IN
    // The decision on a falling edge uses the tail and code seen on the falling edge before, so a
    // code counts only once it has been applied for a clock, as the envelope needs to settle.
    real        amplitude [CODES];
    real        trip_mv = 0.0;
    logic       envelope_on = 1'b0;
    logic [3:0] envelope_code = 4'd0;

    always @(negedge clk) begin
        if (clken === 1'b1)
            decide <= #1 (envelope_on === 1'b1 && amplitude[envelope_code] > trip_mv);
        envelope_on   <= tailon;
        envelope_code <= code;
    end

    // CHECKS
    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s at %0t (TAILON %b CODE %0d CLKEN %b DONE %b FAIL %b BANKQ %0d)",
                     where, what, $time, tailon, code, clken, done, fail, bankq);
        end
    endtask

    task automatic table_error(input string path, input int line, input string what);
        checks++;
        failures++;
        if (line > 0)
            $display("FAIL %s line %0d: %s", path, line, what);
        else
            $display("FAIL %s: %s", path, what);
    endtask

    function automatic logic idle();
        return tailon === 1'b0 && code === 4'd0 && clken === 1'b0 && done === 1'b0 && fail === 1'b0;
    endfunction

    // TABLE READING
    function automatic bit blank(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'h0d;
    endfunction

    function automatic void split(input string text, input byte separator);
        int start = 0;

        fields.delete();
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || (separator == " " ? blank(text[i]) : text[i] == separator)) begin
                if (i > start)
                    fields.push_back(text.substr(start, i - 1));
                start = i + 1;
            end
        end
    endfunction

    // A number must be the whole field, so "1.2.3" or "12mV" is refused rather than cut short.
    // The task is static because $sscanf into automatic variables crashes Icarus.
    task read_number(input string text, output real value, output bit good);
        string rest;
        good = $sscanf(text, "%f%s", value, rest) == 1;
    endtask

    task automatic read_table(input string path, output int rows);
        int    handle, line, first_row;
        string text, name;
        real   values [CODES + 1];
        bit    good;

        rows = 0;
        first_row = row_trip.size();
        handle = $fopen(path, "r");
        if (handle == 0) begin
            table_error(path, 0, "table missing or unreadable");
            return;
        end

        line = 0;
        while ($fgets(text, handle) > 0) begin
            line++;
            split(text, " ");
            if (fields.size() == 0 || fields[0].substr(0, 0) == "#")
                continue;

            if (fields.size() != CODES + 2) begin
                table_error(path, line, $sformatf("%0d fields where a corner, trip_mv and %0d amplitudes were expected",
                                                  fields.size(), CODES));
                continue;
            end

            name = fields[0];
            good = 1'b1;
            for (int i = 0; i <= CODES && good; i++) begin
                read_number(fields[i + 1], values[i], good);
                if (!good) begin
                    table_error(path, line, $sformatf("field %0d (\"%s\") is not a number", i + 2, fields[i + 1]));
                end else if (values[i] < 0.0) begin
                    table_error(path, line, $sformatf("field %0d (%s) is negative", i + 2, fields[i + 1]));
                    good = 1'b0;
                end
            end
            for (int row = first_row; row < row_corner.size() && good; row++) begin
                if (row_corner[row] == name) begin
                    table_error(path, line, $sformatf("corner %s given twice", name));
                    good = 1'b0;
                end
            end
            if (!good)
                continue;

            row_where.push_back($sformatf("%s line %0d (%s)", path, line, name));
            row_corner.push_back(name);
            row_trip.push_back(values[0]);
            for (int c = 0; c < CODES; c++)
                row_amplitude.push_back(values[c + 1]);
            rows++;
        end
        $fclose(handle);

        if (rows == 0)
            table_error(path, 0, "no table rows");
    endtask

    task automatic require_corners(input string path, input string names, input int first_row);
        bit found;

        split(names, ",");
        for (int i = 0; i < fields.size(); i++) begin
            found = 1'b0;
            for (int row = first_row; row < row_corner.size(); row++)
                found |= row_corner[row] == fields[i];
            if (!found)
                table_error(path, 0, $sformatf("corner %s missing", fields[i]));
        end
    endtask

    // EXPECTED RESULT BY THE RULE
    int first_trip;      // CODES when no code trips
    int last_searched;
    int final_code;
    bit expect_fail;

    task automatic expect_row(input int row);
        first_trip = CODES;
        for (int c = TOP; c >= 0; c--) begin
            amplitude[c] = row_amplitude[row * CODES + c];
            if (amplitude[c] > row_trip[row])
                first_trip = c;
        end
        trip_mv = row_trip[row];

        expect_fail   = first_trip >= TOP;
        last_searched = expect_fail ? TOP : first_trip;
        final_code    = expect_fail ? TOP : first_trip + 1;
    endtask

    // Sample n of a search (the start edge is sample 0) as the rule gives it
    function automatic int scheduled_code(input int n);
        return n < DWELL * (last_searched + 1) ? n / DWELL : final_code;
    endfunction

    // SEQUENCES
    task automatic raise_enable(input logic [2:0] bank_code, output bit started);
        started = 1'b0;
        @(posedge clk);
        #3 bank = bank_code;
        en = 1'b1;
        for (int i = 0; i < SYNC_CLOCKS && !started; i++) begin
            @(posedge clk);
            #1 started = tailon === 1'b1;
        end
        check(started, "search starts within four clocks of EN rising");
        check(bankq === bank_code, $sformatf("BANKQ takes BANK %0d as the search starts", bank_code));
    endtask

    // Codes in the order visited and clocks at each. They sit at module level because Icarus
    // crashes on an automatic queue that is used inside a loop.
    int visited[$];
    int clocks[$];

    // BANK moves on every clock of the search and of the hold, one step after each sample.
    task automatic follow_search(input logic [2:0] bank_code);
        string order;
        bit    finished = 1'b0;
        bit    bank_held = 1'b1;
        bit    clock_on = 1'b1;
        bit    upward, dwelt, held;
        string counts;
        time   slip = 0;
        logic [3:0] held_code;
        logic       held_fail;

        visited.delete();
        clocks.delete();
        for (int n = 0; n < SEARCH_LIMIT && !finished; n++) begin
            if (n > 0) begin
                @(posedge clk);
                #1;
            end
            if (bankq !== bank_code && bank_held) begin
                bank_held = 1'b0;
                slip = $time;
            end
            if (done === 1'b1) begin
                finished = 1'b1;
            end else begin
                if (clken !== 1'b1 || tailon !== 1'b1)
                    clock_on = 1'b0;
                if (visited.size() == 0 || visited[visited.size() - 1] != code) begin
                    visited.push_back(code);
                    clocks.push_back(1);
                end else begin
                    clocks[clocks.size() - 1]++;
                end
            end
            bank = bank_code ^ 3'(n % 7 + 1);
        end

        order = "";
        foreach (visited[i])
            order = {order, $sformatf(" %0d", visited[i])};

        check(finished, $sformatf("DONE within %0d clocks of the start", SEARCH_LIMIT));
        check(clock_on, "TAILON and CLKEN high through the search");

        upward = visited.size() == last_searched + 1;
        foreach (visited[i])
            upward &= visited[i] == i;
        check(upward, $sformatf("search visits codes 0 to %0d upward one at a time, visited%s",
                                last_searched, order));

        dwelt = visited.size() > 0;
        counts = "";
        foreach (clocks[i]) begin
            dwelt &= clocks[i] == DWELL;
            counts = {counts, $sformatf(" %0d", clocks[i])};
        end
        check(dwelt, $sformatf("three clocks at every code, clocks a code%s", counts));

        if (expect_fail && first_trip == TOP)
            check(code === 4'(TOP) && fail === 1'b1 && done === 1'b1,
                  "trip only at code 15 saturates at 15 with FAIL");
        else if (expect_fail)
            check(code === 4'(TOP) && fail === 1'b1 && done === 1'b1,
                  "no trip saturates at code 15 with FAIL");
        else
            check(code === 4'(final_code) && fail === 1'b0 && done === 1'b1,
                  $sformatf("first trip at code %0d stops at code %0d without FAIL", first_trip, final_code));
        check(clken === 1'b0, "comparator clock stopped at DONE");

        // HOLD AFTER DONE
        held_code = code;
        held_fail = fail;
        held = finished;
        for (int n = 0; n < HOLD_CLOCKS; n++) begin
            @(posedge clk);
            #1 held &= tailon === 1'b1 && code === held_code && done === 1'b1 && fail === held_fail &&
                       clken === 1'b0;
            if (bankq !== bank_code && bank_held) begin
                bank_held = 1'b0;
                slip = $time;
            end
            bank = ~bank_code ^ 3'(n % 3);
        end
        check(held, $sformatf("result held for %0d clocks after DONE", HOLD_CLOCKS));
        check(bank_held, $sformatf("BANKQ holds %0d while BANK moves (first slip at %0t)", bank_code, slip));
    endtask

    task automatic drop_enable();
        @(posedge clk);
        #3 en = 1'b0;
        repeat (SYNC_CLOCKS + 2) @(posedge clk);
        #1 check(idle(), "idle after EN falls");
    endtask

    task automatic calibrate(input logic [2:0] bank_code);
        bit started;

        raise_enable(bank_code, started);
        if (started)
            follow_search(bank_code);
        drop_enable();
    endtask

    // EN FALLING MID-SEARCH
    task automatic abort_by_enable(input logic [2:0] bank_code, input int after);
        bit started, scheduled, stopped, quiet;

        raise_enable(bank_code, started);
        if (!started)
            return;

        scheduled = 1'b1;
        for (int n = 0; n < after; n++) begin
            if (n > 0) begin
                @(posedge clk);
                #1;
            end
            scheduled &= code === 4'(scheduled_code(n));
        end
        check(scheduled, $sformatf("codes follow the search before EN falls after %0d clocks", after));

        #2 en = 1'b0;
        stopped = 1'b0;
        for (int n = 0; n < SYNC_CLOCKS && !stopped; n++) begin
            @(posedge clk);
            #1 stopped = idle();
        end
        check(stopped, "idle within four clocks of EN falling mid-search");

        quiet = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #1 quiet &= idle();
        end
        check(quiet, "no new search while EN stays low");
    endtask

    // RESET MID-SEARCH
    task automatic abort_by_reset(input logic [2:0] bank_code, input logic [2:0] next_bank, input int after);
        bit started, cleared, restarted;

        raise_enable(bank_code, started);
        if (!started)
            return;

        repeat (after - 1) @(posedge clk);
        #5 rst_n = 1'b0;
        #1 check(idle() && bankq === 3'd0, "RST_N clears the outputs and BANKQ without a clock edge");

        bank = next_bank;
        cleared = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 cleared &= idle() && bankq === 3'd0;
        end
        check(cleared, "outputs stay clear while RST_N is low and EN is high");

        #4 rst_n = 1'b1;
        restarted = 1'b0;
        for (int n = 0; n < SYNC_CLOCKS && !restarted; n++) begin
            @(posedge clk);
            #1 restarted = tailon === 1'b1;
        end
        check(restarted, "search starts again within four clocks of RST_N rising with EN high");
        check(bankq === next_bank, $sformatf("BANKQ takes BANK %0d as the search starts again", next_bank));
        if (restarted)
            follow_search(next_bank);
        drop_enable();
    endtask

    task automatic run_row(input int row);
        int after;
        logic [2:0] base;

        expect_row(row);
        base  = 3'(row * 3);
        after = DWELL * (last_searched + 1) / 2;
        if (after < 1)
            after = 1;

        where = {row_where[row], ", search"};
        check(idle(), "idle before EN rises");
        calibrate(base);

        where = {row_where[row], ", EN falling mid-search"};
        abort_by_enable(base + 3'd1, after);
        where = {row_where[row], ", search after EN fell mid-search"};
        calibrate(base + 3'd2);

        where = {row_where[row], ", RST_N mid-search"};
        abort_by_reset(base + 3'd3, base + 3'd4, after);
    endtask

    // MAIN
    initial begin
        string path, paths;
        string case_paths[$];
        int    rows, first_row;

        $timeformat(-9, 1, " ns", 10);

        if (!$value$plusargs("table=%s", path)) begin
            table_error("+table", 0, "no model table given");
        end else begin
            first_row = row_trip.size();
            read_table(path, rows);
            if (rows > 0 && $value$plusargs("corners=%s", paths))
                require_corners(path, paths, first_row);
        end

        if ($value$plusargs("cases=%s", paths)) begin
            split(paths, ",");
            case_paths = fields;
            foreach (case_paths[i])
                read_table(case_paths[i], rows);
        end

        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (SYNC_CLOCKS) @(posedge clk);

        for (int row = 0; row < row_trip.size(); row++)
            run_row(row);

        $display("%0d checks on %0d table rows, %0d failed", checks, row_trip.size(), failures);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
