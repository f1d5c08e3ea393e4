// Tail-current calibration for the Yerva VCO, an upward linear search with one code of margin.
`timescale 1ns/1ps

module yerva_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [2:0] BANK,
    input  logic       DECIDE,   // latched comparator, high when the amplitude is above threshold
    output logic       TAILON,
    output logic [3:0] CODE,
    output logic [2:0] BANKQ,
    output logic       CLKEN,    // comparator clock enable, gated in yerva_drivers
    output logic       DONE,
    output logic       FAIL
);

    // The comparator fires on the falling CLK edge (CLKC = ~CLK & CLKEN). CODE
    // moves on a rising edge and DECIDE is sampled on the third rising edge after
    // it, so the decision used was made 62.5 ns after the code change and has
    // 12.5 ns to settle before it is sampled.
    //
    // CLKEN is a rising-edge register, so it only moves while CLK is high and the
    // gated clock is held low. Its clock-to-output delay must stay under 12.5 ns.

    localparam logic [1:0] LAST_DWELL = 2'd2;
    localparam logic [3:0] TOP_CODE   = 4'd15;

    typedef enum logic [1:0] {IDLE, SEARCH, HOLD} state_t;

    state_t     state;
    logic [1:0] dwell;
    logic       en_meta, en_sync, en_last, en_older;
    logic       start, stop;

    // EN SYNCHRONISER AND EDGE
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            en_last  <= 1'b0;
            en_older <= 1'b0;
        end else begin
            en_meta  <= EN;
            en_sync  <= en_meta;
            en_last  <= en_sync;
            en_older <= en_last;
        end
    end

    // EN must be seen low on two clocks running to stop or to restart, so a one-clock low
    // neither drops the tail nor restarts the search.
    assign start = en_sync & ~en_last & ~en_older;
    assign stop  = ~en_sync & ~en_last;

    // SEARCH
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state  <= IDLE;
            dwell  <= '0;
            TAILON <= 1'b0;
            CODE   <= '0;
            BANKQ  <= '0;
            CLKEN  <= 1'b0;
            DONE   <= 1'b0;
            FAIL   <= 1'b0;
        end else if (stop) begin
            state  <= IDLE;
            dwell  <= '0;
            TAILON <= 1'b0;
            CODE   <= '0;
            CLKEN  <= 1'b0;
            DONE   <= 1'b0;
            FAIL   <= 1'b0;
        end else if (start) begin
            state  <= SEARCH;
            dwell  <= '0;
            TAILON <= 1'b1;
            CODE   <= '0;
            BANKQ  <= BANK;
            CLKEN  <= 1'b1;
        end else if (state == SEARCH) begin
            if (dwell != LAST_DWELL) begin
                dwell <= dwell + 2'd1;
            end else begin
                dwell <= '0;
                if (DECIDE || CODE == TOP_CODE) begin
                    state <= HOLD;
                    CLKEN <= 1'b0;
                    DONE  <= 1'b1;

                    // no room for the margin step at the top code
                    if (CODE == TOP_CODE)
                        FAIL <= 1'b1;
                    else
                        CODE <= CODE + 4'd1;
                end else begin
                    CODE <= CODE + 4'd1;
                end
            end
        end
    end

endmodule
