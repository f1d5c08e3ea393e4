// Reset test for yerva_cal, run on the RTL and on its synthesised gates side by side.
`timescale 1ns/1ps

module yerva_cal_reset_tb;

    localparam real PERIOD  = 25.0;
    localparam int  OUTPUTS = 11;

    logic       clk = 1'b0;
    bit         running = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'b0;
    logic [2:0] bank = 3'bx;
    logic       decide = 1'bx;

    logic [OUTPUTS-1:0] rtl_outputs, gate_outputs;   // TAILON, CODE, BANKQ, CLKEN, DONE, FAIL

    yerva_cal rtl (
        .CLK(clk), .RST_N(rst_n), .EN(en), .BANK(bank), .DECIDE(decide),
        .TAILON(rtl_outputs[10]), .CODE(rtl_outputs[9:6]), .BANKQ(rtl_outputs[5:3]),
        .CLKEN(rtl_outputs[2]), .DONE(rtl_outputs[1]), .FAIL(rtl_outputs[0])
    );

    yerva_cal_gates gates (
        .CLK(clk), .RST_N(rst_n), .EN(en), .BANK(bank), .DECIDE(decide),
        .TAILON(gate_outputs[10]), .CODE(gate_outputs[9:6]), .BANKQ(gate_outputs[5:3]),
        .CLKEN(gate_outputs[2]), .DONE(gate_outputs[1]), .FAIL(gate_outputs[0])
    );

    always #(PERIOD / 2) if (running) clk = ~clk;

    // UNKNOWN OUTPUT BITS
    string phase = "before reset";
    bit    watching = 1'b0;
    bit    rtl_unknown [OUTPUTS];
    bit    gate_unknown [OUTPUTS];
    int    samples = 0;

    function automatic string bit_name(input int index);
        case (index)
            10:      return "TAILON";
            9, 8, 7, 6: return $sformatf("CODE[%0d]", index - 6);
            5, 4, 3: return $sformatf("BANKQ[%0d]", index - 3);
            2:       return "CLKEN";
            1:       return "DONE";
            default: return "FAIL";
        endcase
    endfunction

    task automatic sample();
        samples++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (rtl_outputs[i] !== 1'b0 && rtl_outputs[i] !== 1'b1 && !rtl_unknown[i]) begin
                rtl_unknown[i] = 1'b1;
                $display("FAIL RTL %s is %b at %0t, %s", bit_name(i), rtl_outputs[i], $time, phase);
            end
            if (gate_outputs[i] !== 1'b0 && gate_outputs[i] !== 1'b1 && !gate_unknown[i]) begin
                gate_unknown[i] = 1'b1;
                $display("FAIL gates %s is %b at %0t, %s", bit_name(i), gate_outputs[i], $time, phase);
            end
        end
    endtask

    always @(posedge clk or negedge clk)
        if (watching)
            #1 sample();

    always @(rtl_outputs or gate_outputs)
        if (watching)
            #0 sample();

    // INPUTS WHILE EN IS LOW
    task automatic stir(input int clocks);
        for (int n = 0; n < clocks; n++) begin
            @(negedge clk);
            case (n % 4)
                0: begin decide = 1'bx; bank = 3'bx;   end
                1: begin decide = 1'b1; bank = 3'd5;   end
                2: begin decide = 1'bx; bank = 3'b1x0; end
                3: begin decide = 1'b0; bank = 3'd2;   end
            endcase
        end
    endtask

    initial begin
        int unknown;

        $timeformat(-9, 1, " ns", 10);

        // RESET WITH THE CLOCK STOPPED
        #10 rst_n = 1'b0;
        #1 watching = 1'b1;
        phase = "in reset with the clock stopped";
        sample();

        // RESET WITH THE CLOCK RUNNING
        #10 running = 1'b1;
        phase = "in reset with the clock running";
        stir(6);

        // RELEASE WITH EN LOW
        #5 rst_n = 1'b1;
        phase = "after reset with EN low";
        stir(40);

        // SHORT PULSE MID-CYCLE
        #4 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        phase = "after a 3 ns reset pulse with EN low";
        stir(20);

        if (samples < 100)
            $fatal(1, "reset test took only %0d samples", samples);

        unknown = 0;
        for (int i = 0; i < OUTPUTS; i++)
            unknown += rtl_unknown[i] + gate_unknown[i];
        $display("%0d samples of %0d output bits on the RTL and on the gates", samples, OUTPUTS);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
