// Read sequencer and offset-free trim search

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       pix_rst,
    output logic       tx,
    output logic       sel,
    output logic       az,
    output logic       crst,
    output logic       vpsel,
    output logic       swap,
    output logic       cmpclk,
    output logic [5:0] trima,
    output logic       trimh,
    output logic       sample,
    output logic       cal,
    output logic       clip
);

    // Cycle lengths and events in 100 ns clocks
    localparam int INIT_TICKS     = 50;
    localparam int CAL_TICKS      = 36;
    localparam int CAL_AZ_END     = 10;
    localparam int CAL_CRST_END   = 11;
    localparam int CAL_SAMPLE_PRE = 12;
    localparam int CAL_STEP       = 13;
    localparam int CAL_FIRE       = 33;
    localparam int CAL_CAPTURE    = 34;
    localparam int READ_TICKS     = 50;
    localparam int READ_RST_END   = 5;
    localparam int READ_AZ_END    = 20;
    localparam int READ_SAMPLE_PRE = 22;
    localparam int READ_TX_START  = 23;
    localparam int READ_TX_END    = 27;
    localparam int READ_SAMPLE    = 47;

    // Comparisons: five decisions of two, then three of two for the last bit
    localparam int COMPARISONS    = 16;
    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [2:0] {
        INIT, MEAS_MID, SEARCH, MEAS_FINAL, READ
    } phase_t;

    phase_t     phase;
    logic [5:0] tick;
    logic [4:0] comparison;
    logic       with_step;
    logic [5:0] straight_code, swapped_code, final_code;
    logic       final_half;
    logic [2:0] bit_index;
    logic [6:0] code_sum;
    logic [1:0] straight_votes, swapped_votes;

    // Search position
    logic swapped_turn;
    logic last_bit;
    assign swapped_turn = comparison[0];
    assign last_bit     = comparison >= 5'd10;
    assign bit_index    = last_bit ? 3'd0 : 3'd5 - 3'(comparison >> 1);

    // Trial codes
    logic [5:0] straight_trial, swapped_trial;
    assign straight_trial = straight_code | (6'd1 << bit_index);
    assign swapped_trial  = swapped_code  | (6'd1 << bit_index);

    // Decisions: a straight 1 means port A's step is the larger, a swapped 1 the smaller
    logic keep_bit;
    assign keep_bit = swapped_turn ? cmp : ~cmp;

    // Mean of the two registers in half steps
    // Both registers floor their crossings, so their sum plus one, read in half
    // steps, lies within half a step of the match. Bits 6 to 1 load the bank and
    // bit 0 the half-step element, which stays off during the search. With both
    // registers at 0 the half step stays off too, so the bank keeps its reach.
    assign code_sum   = {1'b0, straight_code} + {1'b0, swapped_code} + 7'd1;
    assign final_code = code_sum[6:1];
    assign final_half = code_sum[0] && code_sum != 7'd1;

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= INIT;
            tick           <= '0;
            comparison     <= '0;
            with_step      <= 1'b1;
            straight_code  <= '0;
            swapped_code   <= '0;
            straight_votes <= '0;
            swapped_votes  <= '0;
            clip           <= 1'b0;
        end else begin
            tick <= tick + 6'd1;
            unique case (phase)
                INIT: if (tick == 6'(INIT_TICKS - 1)) begin
                    tick  <= '0;
                    phase <= MEAS_MID;
                end

                MEAS_MID: if (tick == 6'(CAL_TICKS - 1)) begin
                    tick      <= '0;
                    with_step <= ~with_step;
                    if (!with_step) phase <= SEARCH;
                end

                SEARCH: begin
                    if (tick == 6'(CAL_CAPTURE)) begin
                        if (!last_bit) begin
                            if (swapped_turn) swapped_code[bit_index]  <= keep_bit;
                            else              straight_code[bit_index] <= keep_bit;
                        end else if (swapped_turn) begin
                            swapped_votes <= swapped_votes + 2'(keep_bit);
                        end else begin
                            straight_votes <= straight_votes + 2'(keep_bit);
                        end
                    end
                    if (tick == 6'(CAL_TICKS - 1)) begin
                        tick       <= '0;
                        comparison <= comparison + 5'd1;

                        // Close the search with the majority of three on the last bit
                        if (comparison == 5'(COMPARISONS - 1)) begin
                            straight_code[0] <= straight_votes >= 2'd2;
                            swapped_code[0]  <= swapped_votes >= 2'd2;
                            phase <= MEAS_FINAL;
                        end
                    end
                end

                MEAS_FINAL: begin
                    if (tick == 6'd0 && with_step) begin
                        clip <= straight_code == 6'd0 || straight_code == 6'd63
                             || swapped_code == 6'd0 || swapped_code == 6'd63;
                    end
                    if (tick == 6'(CAL_TICKS - 1)) begin
                        tick      <= '0;
                        with_step <= ~with_step;
                        if (!with_step) phase <= READ;
                    end
                end

                READ: if (tick == 6'(READ_TICKS - 1)) tick <= '0;

                default: phase <= INIT;
            endcase
        end
    end

    // Control outputs, registered so that no decode glitch reaches a level shifter
    logic calibrating;
    assign calibrating = phase == MEAS_MID || phase == SEARCH || phase == MEAS_FINAL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pix_rst <= 1'b1;
            tx      <= 1'b0;
            sel     <= 1'b1;
            az      <= 1'b1;
            crst    <= 1'b1;
            vpsel   <= 1'b0;
            swap    <= 1'b0;
            cmpclk  <= 1'b0;
            trima   <= MID_CODE;
            trimh   <= 1'b0;
            sample  <= 1'b0;
            cal     <= 1'b1;
        end else begin
            cal    <= phase != READ;
            sample <= 1'b0;
            cmpclk <= 1'b0;
            tx     <= 1'b0;
            if (phase == INIT) begin
                pix_rst <= 1'b1;
                az      <= 1'b1;
                crst    <= 1'b1;
                vpsel   <= 1'b0;
                swap    <= 1'b0;
                trima   <= MID_CODE;
                trimh   <= 1'b0;
            end else if (calibrating) begin
                pix_rst <= 1'b1;
                az      <= tick < 6'(CAL_AZ_END);
                crst    <= tick < 6'(CAL_CRST_END);
                vpsel   <= tick >= 6'(CAL_STEP) && tick < 6'(CAL_TICKS - 1)
                           && (phase == SEARCH || with_step);
                if (phase == SEARCH) begin
                    swap   <= swapped_turn;
                    trima  <= swapped_turn ? swapped_trial : straight_trial;
                    trimh  <= 1'b0;
                    cmpclk <= tick >= 6'(CAL_FIRE) && tick <= 6'(CAL_CAPTURE);
                end else begin
                    swap   <= 1'b0;
                    trima  <= phase == MEAS_MID ? MID_CODE : final_code;
                    trimh  <= phase == MEAS_MID ? 1'b0 : final_half;
                    sample <= tick == 6'(CAL_SAMPLE_PRE) || tick == 6'(CAL_FIRE);
                end
            end else begin
                pix_rst <= tick < 6'(READ_RST_END);
                az      <= tick < 6'(READ_AZ_END);
                crst    <= 1'b1;
                vpsel   <= 1'b0;
                swap    <= 1'b0;
                trima   <= final_code;
                trimh   <= final_half;
                tx      <= tick >= 6'(READ_TX_START) && tick < 6'(READ_TX_END);
                sample  <= tick == 6'(READ_SAMPLE_PRE) || tick == 6'(READ_SAMPLE);
            end
        end
    end

endmodule
