// Phase readout sequencer

module ola_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic [4:0] phase_test,
    input  logic       msb,
    output logic       drive,
    output logic       up,
    output logic       en,
    output logic       sat,
    output logic       cnt_rst_n,
    output logic       strobe,
    output logic [5:0] idac,
    output logic       half,
    output logic       trim_error,
    output logic       busy
);

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] PRESETTLE = 3'd1;
    localparam logic [2:0] SEARCH    = 3'd2;
    localparam logic [2:0] SETTLE    = 3'd3;
    localparam logic [2:0] COUNT     = 3'd4;
    localparam logic [2:0] HOLD      = 3'd5;

    // Schedule the 40-clock search step
    localparam logic [5:0] STEP_LAST     = 6'd39;
    localparam logic [5:0] STEP_RELEASE  = 6'd2;
    localparam logic [5:0] STEP_EN_ON    = 6'd4;
    localparam logic [5:0] STEP_EN_OFF   = 6'd36;
    localparam logic [5:0] STEP_STROBE   = 6'd38;

    // Schedule the frame events
    localparam logic [5:0] FRAME_STROBE  = 6'd4;
    localparam logic [5:0] HOLD_RESET    = 6'd40;
    localparam logic [5:0] HOLD_RELEASE  = 6'd48;
    localparam logic [5:0] RELEASE_CLOCK = 6'd56;

    logic [2:0] state;
    logic [5:0] frame_clock;
    logic [5:0] step_clock;
    logic [2:0] bit_index;
    logic [1:0] frames_left;
    logic [4:0] phase_code;
    logic [5:0] frame_clock_next;

    assign frame_clock_next = (state == IDLE) ? 6'd0 : frame_clock + 6'd1;

    // Raise the reference of phase code k from clock 16+k to clock 47+k
    function automatic logic reference(input logic [5:0] clock, input logic [4:0] code);
        logic [6:0] first;
        logic [6:0] last;
        first = 7'd16 + {2'b00, code};
        last  = 7'd47 + {2'b00, code};
        return ({1'b0, clock} >= first) && ({1'b0, clock} <= last);
    endfunction

    // Drive the heater in the second half of the frame
    // While trimming, the drive toggles at half the clock rate instead.
    logic drive_next;
    always_comb begin
        case (state)
            PRESETTLE, SEARCH: drive_next = ~drive;
            SETTLE, COUNT, HOLD: drive_next = frame_clock_next >= 6'd32;
            default: drive_next = 1'b0;
        endcase
    end

    // Step the conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            frame_clock <= '0;
            step_clock  <= '0;
            bit_index   <= '0;
            frames_left <= '0;
            phase_code  <= '0;
            drive       <= 1'b0;
            up          <= 1'b0;
            en          <= 1'b0;
            sat         <= 1'b0;
            cnt_rst_n   <= 1'b0;
            strobe      <= 1'b0;
            idac        <= '0;
            half        <= 1'b0;
            trim_error  <= 1'b0;
            busy        <= 1'b0;
        end else begin
            frame_clock <= frame_clock_next;
            drive       <= drive_next;
            strobe      <= 1'b0;

            case (state)
                // Wait for start
                IDLE: begin
                    en        <= 1'b0;
                    up        <= 1'b0;
                    cnt_rst_n <= 1'b0;
                    if (start) begin
                        state      <= PRESETTLE;
                        busy       <= 1'b1;
                        trim_error <= 1'b0;
                        half       <= 1'b0;
                        idac       <= '0;
                    end
                end

                // Toggle the heater for one frame before the search
                PRESETTLE: begin
                    if (frame_clock == 6'd63) begin
                        state      <= SEARCH;
                        step_clock <= '0;
                        bit_index  <= 3'd5;
                        sat        <= 1'b1;
                        up         <= 1'b1;
                        idac       <= 6'b100000;
                    end
                end

                // Search by successive approximation, MSB first
                // Each step counts for 32 clocks against 64 counts.
                SEARCH: begin
                    step_clock <= (step_clock == STEP_LAST) ? 6'd0 : step_clock + 6'd1;
                    if (step_clock == STEP_RELEASE) cnt_rst_n <= 1'b1;
                    if (step_clock == STEP_EN_ON)  en <= 1'b1;
                    if (step_clock == STEP_EN_OFF) en <= 1'b0;
                    if (step_clock == STEP_STROBE) strobe <= 1'b1;
                    if (step_clock == STEP_LAST) begin
                        cnt_rst_n <= 1'b0;
                        if (msb) idac[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= SETTLE;
                            sat   <= 1'b0;
                            up    <= 1'b0;
                            half  <= 1'b1;
                            frames_left <= 2'd2;
                            trim_error <= (msb && idac == 6'd1) || (!msb && idac == 6'd63);
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            idac[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                // Settle for the rest of the frame and two whole frames with the drive on
                SETTLE: begin
                    if (frame_clock == 6'd63) begin
                        if (frames_left == 2'd0) begin
                            if (mode) begin
                                state       <= COUNT;
                                en          <= 1'b1;
                                frames_left <= 2'd3;
                                phase_code  <= clip_phase(phase_test);
                            end else begin
                                state <= IDLE;
                                busy  <= 1'b0;
                            end
                        end else begin
                            frames_left <= frames_left - 2'd1;
                        end
                    end
                    // Release the counter while it is held
                    if (mode && frames_left == 2'd0 && frame_clock == RELEASE_CLOCK) cnt_rst_n <= 1'b1;
                end

                // Count four frames against one reference in the fixed-phase test
                COUNT: begin
                    up <= reference(frame_clock_next, phase_code);
                    if (frame_clock == FRAME_STROBE - 6'd1) strobe <= 1'b1;
                    if (frame_clock == 6'd63) begin
                        if (frames_left == 2'd0) begin
                            state <= HOLD;
                            en    <= 1'b0;
                            up    <= 1'b0;
                        end else begin
                            frames_left <= frames_left - 2'd1;
                        end
                    end
                end

                // Hold one frame to read the total, then reset and release the counter
                HOLD: begin
                    if (frame_clock == HOLD_RESET - 6'd1)   cnt_rst_n <= 1'b0;
                    if (frame_clock == HOLD_RELEASE - 6'd1) cnt_rst_n <= 1'b1;
                    if (frame_clock == 6'd63) begin
                        if (mode) begin
                            state       <= COUNT;
                            en          <= 1'b1;
                            frames_left <= 2'd3;
                            phase_code  <= clip_phase(phase_test);
                        end else begin
                            state     <= IDLE;
                            busy      <= 1'b0;
                            cnt_rst_n <= 1'b0;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Clip phase codes above 16 (90 degrees)
    function automatic logic [4:0] clip_phase(input logic [4:0] code);
        return (code > 5'd16) ? 5'd16 : code;
    endfunction

endmodule
