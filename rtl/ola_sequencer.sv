// Phase readout sequencer

module ola_sequencer #(
    parameter int FINE_BITS = 15
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic [4:0] phase_test,
    input  logic       trim_load,
    input  logic [5:0] trim_code,
    input  logic [7:0] word,
    input  logic [FINE_BITS-1:0] fine,
    output logic       drive,
    output logic       up,
    output logic       en,
    output logic       sat,
    output logic       cnt_rst_n,
    output logic       strobe,
    output logic       skip,
    output logic       window,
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

    // Schedule the 48-clock search step
    // The counter counts from the strobe at STEP_START to the one at STEP_STOP, and its word
    // is read 13 clocks after the second, more than six CCO cycles at 30 MHz.
    localparam logic [5:0] STEP_LAST     = 6'd47;
    localparam logic [5:0] STEP_RELEASE  = 6'd1;
    localparam logic [5:0] STEP_START    = 6'd2;
    localparam logic [5:0] STEP_STOP     = 6'd34;

    // Schedule the frame events
    localparam logic [5:0] FRAME_STROBE  = 6'd4;
    localparam logic [5:0] HOLD_RESET    = 6'd40;
    localparam logic [5:0] HOLD_RELEASE  = 6'd48;
    localparam logic [5:0] RELEASE_CLOCK = 6'd56;

    // Open the capture's window around each direction change
    localparam logic [5:0] WINDOW_BEFORE = 6'd2;
    localparam logic [5:0] WINDOW_AFTER  = 6'd8;

    // Read the latched word this many clocks after its strobe
    localparam logic [3:0] WORD_READ = 4'd12;

    // Read the capture this many clocks after a change, inside the window
    // The capture settles within three CCO cycles of the change, under 3 clocks at 75 MHz.
    localparam logic [3:0] FINE_READ = 4'd6;

    logic [2:0] state;
    logic [5:0] frame_clock;
    logic [5:0] step_clock;
    logic [2:0] bit_index;
    logic [1:0] frames_left;
    logic [4:0] phase_code;
    logic [5:0] frame_clock_next;
    logic [1:0] strobe_left;
    logic [3:0] word_clock;
    logic [7:0] word_held;
    logic [3:0] fine_clock;
    logic [FINE_BITS-1:0] fine_held;
    logic       up_next;

    assign frame_clock_next = (state == IDLE) ? 6'd0 : frame_clock + 6'd1;

    // Raise the reference of phase code k from clock 16+k to clock 47+k
    function automatic logic reference(input logic [5:0] clock, input logic [4:0] code);
        logic [6:0] first;
        logic [6:0] last;
        first = 7'd16 + {2'b00, code};
        last  = 7'd47 + {2'b00, code};
        return ({1'b0, clock} >= first) && ({1'b0, clock} <= last);
    endfunction

    // Open the window from 2 clocks before to 8 clocks after a change of reference k
    // The distance is taken modulo the frame, so the fall of k = 16 at clock 64 wraps to 0.
    function automatic logic near_change(input logic [5:0] clock, input logic [4:0] code);
        logic [5:0] to_rise;
        logic [5:0] to_fall;
        to_rise = clock - (6'd16 + {1'b0, code});
        to_fall = clock - (6'd48 + {1'b0, code});
        return (to_rise <= WINDOW_AFTER) || (to_rise > 6'd63 - WINDOW_BEFORE) ||
               (to_fall <= WINDOW_AFTER) || (to_fall > 6'd63 - WINDOW_BEFORE);
    endfunction

    // Follow the reference of the phase code in a count
    assign up_next = reference(frame_clock_next, phase_code);

    // Strobe at the start and stop of each search step, and at clock 4 of each frame that counts or holds
    logic strobe_request;
    assign strobe_request = (state == SEARCH && (step_clock == STEP_START || step_clock == STEP_STOP)) ||
                            ((state == COUNT || state == HOLD) && frame_clock == FRAME_STROBE - 6'd1);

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
            strobe_left <= '0;
            skip        <= 1'b0;
            window      <= 1'b0;
            word_clock  <= '0;
            word_held   <= '0;
            fine_clock  <= '0;
            fine_held   <= '0;
            idac        <= '0;
            half        <= 1'b0;
            trim_error  <= 1'b0;
            busy        <= 1'b0;
        end else begin
            frame_clock <= frame_clock_next;
            drive       <= drive_next;

            // Hold each strobe for 3 clocks, more than a CCO period at 30 MHz
            // The counter samples the strobe's level, so a shorter pulse could fall between its edges.
            if (strobe_request) begin
                strobe      <= 1'b1;
                strobe_left <= 2'd2;
            end else begin
                strobe <= (strobe_left != 2'd0);
                if (strobe_left != 2'd0) strobe_left <= strobe_left - 2'd1;
            end
            window      <= (state == COUNT && near_change(frame_clock_next, phase_code)) ||
                           (state == HOLD && frame_clock_next <= WINDOW_AFTER);

            // Register the counter's word 12 clocks after each strobe rises
            if (strobe && strobe_left == 2'd2) word_clock <= 4'd1;
            else if (word_clock != 4'd0) word_clock <= word_clock + 4'd1;
            if (word_clock == WORD_READ) word_held <= word;

            // Register the capture's code FINE_READ clocks after each change of direction
            if (state == COUNT && up_next != up) fine_clock <= 4'd1;
            else if (fine_clock != 4'd0) fine_clock <= (fine_clock == FINE_READ) ? 4'd0 : fine_clock + 4'd1;
            if (fine_clock == FINE_READ) fine_held <= fine;

            case (state)
                // Wait for start
                IDLE: begin
                    en        <= 1'b0;
                    up        <= 1'b0;
                    cnt_rst_n <= 1'b0;
                    if (start) begin
                        busy       <= 1'b1;
                        trim_error <= 1'b0;

                        // Take a stored code in place of the search and settle for one frame
                        if (trim_load) begin
                            state       <= SETTLE;
                            idac        <= trim_code;
                            half        <= 1'b1;
                            frames_left <= 2'd0;
                        end else begin
                            state <= PRESETTLE;
                            half  <= 1'b0;
                            idac  <= '0;
                        end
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
                    if (step_clock == STEP_RELEASE) begin
                        cnt_rst_n <= 1'b1;
                        en        <= 1'b1;
                    end
                    if (step_clock == STEP_STOP - 6'd1) en <= 1'b0;
                    if (step_clock == STEP_LAST) begin
                        cnt_rst_n <= 1'b0;
                        if (word[6]) idac[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= SETTLE;
                            sat   <= 1'b0;
                            up    <= 1'b0;
                            half  <= 1'b1;
                            frames_left <= 2'd2;
                            trim_error <= (word[6] && idac == 6'd1) || (!word[6] && idac == 6'd63);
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
                    up <= up_next;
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
