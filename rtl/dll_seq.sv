// -----------------------------------------------------------------------------
// dll_seq.sv  start-up, calibration, search and tracking sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_seq #(
    parameter int START_CYCLES      = 64,
    parameter int CAL_SETTLE_CYCLES = 3,
    parameter int CAL_IDLE_CYCLES   = 5,
    parameter int RETRY_CYCLES      = 64
) (
    input  logic        clk,
    input  logic        rst_n,

    // synchronised inputs
    input  logic        early,
    input  logic        edge_ok,
    input  logic        cal_late,
    input  logic        lor,
    input  logic        preset_toggle,

    // quasi-static settings from the register block
    input  logic [7:0]  preset_position,
    input  logic        preset_band,
    input  logic [1:0]  preset_speed,
    input  logic [7:0]  preset_mirror,
    input  logic        hold,
    input  logic        cal_votes3,
    input  logic [3:0]  track_votes,
    input  logic [15:0] corrector_wait,
    input  logic [7:0]  search_settle,
    input  logic [3:0]  track_blank,

    output logic [7:0]  position,
    output logic        band,
    output logic [1:0]  speed,
    output logic [7:0]  mirror_code,
    output logic        tx_en,
    output logic        tx_rep_en,
    output logic        fire,
    output logic        cal_en,
    output logic        lock,
    output logic        lol,
    output logic        cal_err,
    output logic [3:0]  state_code
);
    typedef enum logic [3:0] {
        START         = 4'd0,
        CAL_IDLE      = 4'd1,
        CAL_FIRE      = 4'd2,
        CAL_SETTLE    = 4'd3,
        CAL_FAIL      = 4'd4,
        LAUNCH        = 4'd5,
        LAUNCH_PULSE  = 4'd6,
        SEARCH_SETTLE = 4'd7,
        SEARCH_VOTE   = 4'd8,
        SEARCH_RETRY  = 4'd9,
        TRACK         = 4'd10,
        LOST          = 4'd11
    } state_t;

    localparam logic [7:0] POSITION_MAX  = 8'd248;
    localparam logic [4:0] WINDOW_LOCK   = 5'd16;
    localparam logic [4:0] WINDOW_RELOCK = 5'd4;
    localparam logic [1:0] SPEED_SLOWEST = 2'd3;
    localparam logic [7:0] LINE_MIDDLE   = 8'd124;

    typedef enum logic [1:0] {
        SCAN   = 2'd0,
        REFINE = 2'd1,
        RESCAN = 2'd2
    } phase_t;

    state_t      state;
    logic [15:0] count;

    // calibration
    logic [2:0]  cal_step;
    logic [1:0]  cal_votes_taken;
    logic [1:0]  cal_late_count;
    logic        seen_late;
    logic        seen_early;

    // search
    logic [3:0]  scan_k;
    logic        prev_early;
    logic        best_valid;
    logic [3:0]  best_k;
    logic [2:0]  best_score;
    phase_t      phase;
    logic [1:0]  crossings;
    logic [3:0]  first_k;
    logic [3:0]  second_k;
    logic        speed_fixed;

    // speed trim
    logic [7:0]  refine_low;
    logic [7:0]  refine_high;
    logic        refine_second;
    logic [7:0]  first_fine;
    logic [3:0]  rescan_last;

    // detector votes
    logic [3:0]  samples;
    logic [3:0]  blank_left;
    logic [4:0]  early_count;
    logic [4:0]  edge_count;

    // tracking and lock
    logic        launch_track;
    logic        resume_track;
    logic        requalify;
    logic [4:0]  window_count;
    logic [4:0]  ups;
    logic [4:0]  downs;
    logic        window_pinned;
    logic [15:0] wait_left;
    logic        preset_seen;

    // ------------------------------------------------------------------------
    // Votes
    // ------------------------------------------------------------------------
    logic [3:0] votes;
    logic [4:0] early_total;
    logic [4:0] edge_total;
    logic       vote_done;
    logic       vote_early;
    logic       vote_late;
    logic       vote_edge;

    assign votes       = (track_votes == 4'd0) ? 4'd1 : track_votes;
    assign early_total = early_count + 5'(early);
    assign edge_total  = edge_count + 5'(edge_ok);
    assign vote_done   = (5'(samples) + 5'd1) >= 5'(votes);
    assign vote_early  = {early_total, 1'b0} > 6'(votes);
    assign vote_late   = {early_total, 1'b0} < 6'(votes);
    assign vote_edge   = {edge_total, 1'b0} > 6'(votes);

    // ------------------------------------------------------------------------
    // Calibration decision
    // ------------------------------------------------------------------------
    logic [1:0] late_total;
    logic       cal_last_vote;
    logic       cal_decision;
    logic [7:0] cal_bit;
    logic [7:0] cal_next_bit;

    assign late_total    = cal_late_count + 2'(cal_late);
    assign cal_last_vote = cal_votes3 ? (cal_votes_taken == 2'd2) : 1'b1;
    assign cal_decision  = cal_votes3 ? (late_total >= 2'd2) : (late_total >= 2'd1);
    assign cal_bit       = 8'h80 >> cal_step;
    assign cal_next_bit  = 8'h40 >> cal_step;

    // ------------------------------------------------------------------------
    // Search candidate
    // ------------------------------------------------------------------------
    logic       crossing;
    logic [2:0] score;
    logic       take;
    logic       final_valid;
    logic [3:0] final_k;
    logic       high_band_fits;

    assign crossing    = prev_early && !vote_early && vote_edge && (scan_k != 4'd0);
    assign score       = ((scan_k - 4'd1) < (4'd8 - scan_k)) ? 3'(scan_k - 4'd1) : 3'(4'd8 - scan_k);
    assign take        = crossing && (!best_valid || score > best_score);
    assign final_valid = best_valid || take;
    assign final_k     = take ? scan_k : best_k;
    assign high_band_fits = final_valid && final_k >= 4'd2 && final_k <= 4'd7;

    logic [1:0] crossings_total;
    logic [3:0] second_total;
    logic       band_found;

    assign crossings_total = (crossing && crossings != 2'd2) ? crossings + 2'd1 : crossings;
    assign second_total    = (crossing && crossings == 2'd1) ? scan_k : second_k;
    assign band_found      = (band == 1'b0 && high_band_fits) || (band == 1'b1 && final_valid)
                             || (speed_fixed && final_valid);

    // ------------------------------------------------------------------------
    // Speed trim
    // ------------------------------------------------------------------------
    // The pick is the slowest code at which a period spans at least four cells,
    // from the fine steps between two crossings one period apart at code 3.
    // The thresholds take the cell's largest measured delay ratio of code c to
    // code 3 (0.787 and 0.919 for c = 1, 2), so period >= 4 * 31 * ratio gives
    // 124, 115, 98 for c = 3, 2, 1.
    logic [7:0]  refine_low_next;
    logic [7:0]  refine_high_next;
    logic        refine_done;
    logic [7:0]  period_fine;
    logic [1:0]  speed_pick;
    logic [7:0]  scale;
    logic [8:0]  predicted_first;
    logic [8:0]  predicted_period;
    logic [9:0]  predicted_next;
    logic [9:0]  predicted;
    logic [9:0]  distance_first;
    logic [9:0]  distance_next;
    logic [3:0]  rescan_middle;

    assign refine_low_next  = vote_early ? position : refine_low;
    assign refine_high_next = vote_early ? refine_high : position;
    assign refine_done      = (refine_high_next - refine_low_next) <= 8'd1;
    assign period_fine      = refine_high_next - first_fine;

    always_comb begin
        if (period_fine >= 8'd124)
            speed_pick = 2'd3;
        else if (period_fine >= 8'd115)
            speed_pick = 2'd2;
        else if (period_fine >= 8'd98)
            speed_pick = 2'd1;
        else
            speed_pick = 2'd0;

        // The prediction takes a middle ratio (0.61, 0.75, 0.88 for c = 0, 1, 2)
        // because it varies with corner; a miss falls back to a whole scan.
        // Its inverse in 128ths:
        case (speed_pick)
            2'd0:    scale = 8'd210;
            2'd1:    scale = 8'd171;
            2'd2:    scale = 8'd146;
            default: scale = 8'd128;
        endcase
    end

    // The crossing at the new code is predicted from the first one found,
    // moved on by a period when that brings it nearer the middle of the line.
    always_comb begin
        predicted_first  = 9'((16'(first_fine) * 16'(scale)) >> 7);
        predicted_period = 9'((16'(period_fine) * 16'(scale)) >> 7);
        predicted_next   = 10'(predicted_first) + 10'(predicted_period);
        distance_first   = (predicted_first > 9'(LINE_MIDDLE)) ? 10'(predicted_first) - 10'(LINE_MIDDLE)
                                                                  : 10'(LINE_MIDDLE) - 10'(predicted_first);
        distance_next    = (predicted_next > 10'(LINE_MIDDLE)) ? predicted_next - 10'(LINE_MIDDLE)
                                                               : 10'(LINE_MIDDLE) - predicted_next;
        predicted        = 10'(predicted_first);
        if (predicted_next <= 10'(POSITION_MAX) && distance_next < distance_first)
            predicted = predicted_next;

        // nearest coarse position, kept one cell inside either end
        rescan_middle = 4'd1;
        for (int i = 2; i <= 7; i++)
            if (predicted + 10'd15 >= 10'(31 * i))
                rescan_middle = 4'(i);
    end

    // ------------------------------------------------------------------------
    // Tracking update
    // ------------------------------------------------------------------------
    logic       request_up;
    logic       request_down;
    logic       pin;
    logic [4:0] ups_total;
    logic [4:0] downs_total;
    logic       window_end;
    logic       qualified;

    assign request_up   = vote_early;
    assign request_down = vote_late;
    assign pin          = (request_up && position == POSITION_MAX) || (request_down && position == 8'd0);
    assign ups_total    = ups + 5'(request_up);
    assign downs_total  = downs + 5'(request_down);
    assign window_end   = (window_count + 5'd1) >= (requalify ? WINDOW_RELOCK : WINDOW_LOCK);
    assign qualified    = ups_total != 5'd0 && downs_total != 5'd0 && !window_pinned && !pin
                          && (ups_total > downs_total ? ups_total - downs_total : downs_total - ups_total) <= 5'd2;

    assign state_code = state;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            count           <= 16'(START_CYCLES - 1);
            position        <= 8'd0;
            band            <= 1'b0;
            speed           <= SPEED_SLOWEST;
            mirror_code     <= 8'd0;
            tx_en           <= 1'b0;
            tx_rep_en       <= 1'b0;
            fire            <= 1'b0;
            cal_en          <= 1'b0;
            lock            <= 1'b0;
            lol             <= 1'b0;
            cal_err         <= 1'b0;
            cal_step        <= 3'd0;
            cal_votes_taken <= 2'd0;
            cal_late_count  <= 2'd0;
            seen_late       <= 1'b0;
            seen_early      <= 1'b0;
            scan_k          <= 4'd0;
            prev_early      <= 1'b0;
            best_valid      <= 1'b0;
            best_k          <= 4'd0;
            best_score      <= 3'd0;
            phase           <= SCAN;
            crossings       <= 2'd0;
            first_k         <= 4'd0;
            second_k        <= 4'd0;
            speed_fixed     <= 1'b0;
            refine_low      <= 8'd0;
            refine_high     <= 8'd0;
            refine_second   <= 1'b0;
            first_fine      <= 8'd0;
            rescan_last     <= 4'd0;
            samples         <= 4'd0;
            blank_left      <= 4'd0;
            early_count     <= 5'd0;
            edge_count      <= 5'd0;
            launch_track    <= 1'b0;
            resume_track    <= 1'b0;
            requalify       <= 1'b0;
            window_count    <= 5'd0;
            ups             <= 5'd0;
            downs           <= 5'd0;
            window_pinned   <= 1'b0;
            wait_left       <= 16'd0;
            preset_seen     <= 1'b0;
        end else begin
            fire <= 1'b0;

            if (preset_toggle != preset_seen) begin
                // preset: codes from the registers, straight into tracking
                preset_seen  <= preset_toggle;
                position     <= (preset_position > POSITION_MAX) ? POSITION_MAX : preset_position;
                band         <= preset_band;
                speed        <= preset_speed;
                mirror_code  <= preset_mirror;
                cal_en       <= 1'b0;
                cal_err      <= 1'b0;
                lock         <= 1'b0;
                lol          <= 1'b0;
                tx_en        <= 1'b0;
                tx_rep_en    <= 1'b0;
                wait_left    <= corrector_wait;
                requalify    <= 1'b0;
                launch_track <= 1'b1;
                state        <= LAUNCH;

            end else if (lor && state != START && state != CAL_FAIL && state != LOST) begin
                // reference lost: everything off, codes kept
                resume_track <= (state == TRACK) || (launch_track && (state == LAUNCH || state == LAUNCH_PULSE));
                tx_en        <= 1'b0;
                tx_rep_en    <= 1'b0;
                cal_en       <= 1'b0;
                lock         <= 1'b0;
                state        <= LOST;

            end else begin
                case (state)
                    START: begin
                        if (count != 16'd0) begin
                            count <= count - 16'd1;
                        end else begin
                            mirror_code     <= 8'h80;
                            cal_en          <= 1'b1;
                            cal_step        <= 3'd0;
                            cal_votes_taken <= 2'd0;
                            cal_late_count  <= 2'd0;
                            seen_late       <= 1'b0;
                            seen_early      <= 1'b0;
                            count           <= 16'(CAL_IDLE_CYCLES - 1);
                            state           <= CAL_IDLE;
                        end
                    end

                    // one trial: fire, settle, sample cal_late, idle to re-arm the echo
                    CAL_IDLE: begin
                        if (count != 16'd0) begin
                            count <= count - 16'd1;
                        end else begin
                            fire  <= 1'b1;
                            state <= CAL_FIRE;
                        end
                    end

                    CAL_FIRE: begin
                        count <= 16'(CAL_SETTLE_CYCLES - 1);
                        state <= CAL_SETTLE;
                    end

                    CAL_SETTLE: begin
                        if (count != 16'd0) begin
                            count <= count - 16'd1;
                        end else if (!cal_last_vote) begin
                            cal_votes_taken <= cal_votes_taken + 2'd1;
                            cal_late_count  <= late_total;
                            count           <= 16'(CAL_IDLE_CYCLES - 1);
                            state           <= CAL_IDLE;
                        end else begin
                            cal_votes_taken <= 2'd0;
                            cal_late_count  <= 2'd0;
                            seen_late       <= seen_late || cal_decision;
                            seen_early      <= seen_early || !cal_decision;
                            if (cal_step == 3'd7) begin
                                mirror_code <= cal_decision ? mirror_code : (mirror_code & ~cal_bit);
                                cal_en      <= 1'b0;
                                if ((seen_late || cal_decision) && (seen_early || !cal_decision)) begin
                                    band         <= 1'b0;
                                    speed        <= SPEED_SLOWEST;
                                    speed_fixed  <= 1'b0;
                                    phase        <= SCAN;
                                    crossings    <= 2'd0;
                                    position     <= 8'd0;
                                    scan_k       <= 4'd0;
                                    prev_early   <= 1'b0;
                                    best_valid   <= 1'b0;
                                    launch_track <= 1'b0;
                                    state        <= LAUNCH;
                                end else begin
                                    cal_err <= 1'b1;
                                    state   <= CAL_FAIL;
                                end
                            end else begin
                                mirror_code <= (cal_decision ? mirror_code : (mirror_code & ~cal_bit)) | cal_next_bit;
                                cal_step    <= cal_step + 3'd1;
                                count       <= 16'(CAL_IDLE_CYCLES - 1);
                                state       <= CAL_IDLE;
                            end
                        end
                    end

                    CAL_FAIL: begin
                        cal_en <= 1'b0;
                    end

                    // Launch: the enables drop and fire rises on one edge, and the enables
                    // rise one cycle later, after pg's 2 ns pulse has ended, so each path
                    // starts with the lone pulse and then the clock.
                    LAUNCH: begin
                        tx_en     <= 1'b0;
                        tx_rep_en <= 1'b0;
                        fire      <= 1'b1;
                        state     <= LAUNCH_PULSE;
                    end

                    LAUNCH_PULSE: begin
                        tx_rep_en     <= 1'b1;
                        tx_en         <= launch_track;
                        samples       <= 4'd0;
                        early_count   <= 5'd0;
                        edge_count    <= 5'd0;
                        window_count  <= 5'd0;
                        ups           <= 5'd0;
                        downs         <= 5'd0;
                        window_pinned <= 1'b0;
                        blank_left    <= track_blank;
                        count         <= {8'd0, search_settle};
                        if (launch_track)
                            state <= TRACK;
                        else
                            state <= SEARCH_SETTLE;
                    end

                    // band and coarse search on tx_rep alone
                    SEARCH_SETTLE: begin
                        samples     <= 4'd0;
                        early_count <= 5'd0;
                        edge_count  <= 5'd0;
                        if (count != 16'd0)
                            count <= count - 16'd1;
                        else
                            state <= SEARCH_VOTE;
                    end

                    SEARCH_VOTE: begin
                        if (!vote_done) begin
                            samples     <= samples + 4'd1;
                            early_count <= early_total;
                            edge_count  <= edge_total;
                        end else begin
                            count <= {8'd0, search_settle};
                            state <= SEARCH_SETTLE;

                            case (phase)
                                // coarse scan of one band
                                SCAN: begin
                                    prev_early <= vote_early;
                                    if (take) begin
                                        best_valid <= 1'b1;
                                        best_k     <= scan_k;
                                        best_score <= score;
                                    end
                                    if (crossing && crossings == 2'd0)
                                        first_k <= scan_k;
                                    crossings <= crossings_total;
                                    second_k  <= second_total;

                                    if (scan_k != 4'd8) begin
                                        scan_k   <= scan_k + 4'd1;
                                        position <= 8'(31 * (scan_k + 4'd1));
                                    end else if (band_found && !speed_fixed && crossings_total == 2'd2) begin
                                        phase         <= REFINE;
                                        refine_second <= 1'b0;
                                        refine_low    <= 8'(31 * (first_k - 4'd1));
                                        refine_high   <= 8'(31 * first_k);
                                        position      <= 8'(31 * first_k - 16);
                                    end else if (band_found) begin
                                        position     <= 8'(31 * (final_k - 4'd1) + 15);
                                        wait_left    <= corrector_wait;
                                        requalify    <= 1'b0;
                                        launch_track <= 1'b1;
                                        lol          <= 1'b0;
                                        state        <= LAUNCH;
                                    end else if (band == 1'b0 && !speed_fixed) begin
                                        band       <= 1'b1;
                                        scan_k     <= 4'd0;
                                        position   <= 8'd0;
                                        prev_early <= 1'b0;
                                        best_valid <= 1'b0;
                                        crossings  <= 2'd0;
                                    end else begin
                                        lol   <= 1'b1;
                                        count <= 16'(RETRY_CYCLES - 1);
                                        state <= SEARCH_RETRY;
                                    end
                                end

                                // bisection of a crossing's coarse cell in fine steps
                                REFINE: begin
                                    refine_low  <= refine_low_next;
                                    refine_high <= refine_high_next;
                                    if (!refine_done) begin
                                        position <= 8'((9'(refine_low_next) + 9'(refine_high_next)) >> 1);
                                    end else if (!refine_second) begin
                                        first_fine    <= refine_high_next;
                                        refine_second <= 1'b1;
                                        refine_low    <= 8'(31 * (second_k - 4'd1));
                                        refine_high   <= 8'(31 * second_k);
                                        position      <= 8'(31 * second_k - 16);
                                    end else if (speed_pick == SPEED_SLOWEST) begin
                                        phase        <= SCAN;
                                        position     <= 8'(31 * (best_k - 4'd1) + 15);
                                        wait_left    <= corrector_wait;
                                        requalify    <= 1'b0;
                                        launch_track <= 1'b1;
                                        lol          <= 1'b0;
                                        state        <= LAUNCH;
                                    end else begin
                                        speed       <= speed_pick;
                                        speed_fixed <= 1'b1;
                                        phase       <= RESCAN;
                                        scan_k      <= rescan_middle - 4'd1;
                                        rescan_last <= rescan_middle + 4'd1;
                                        position    <= 8'(31 * (rescan_middle - 4'd1));
                                        prev_early  <= 1'b0;
                                    end
                                end

                                // three coarse positions around the predicted crossing
                                default: begin
                                    prev_early <= vote_early;
                                    if (crossing) begin
                                        phase        <= SCAN;
                                        position     <= 8'(31 * (scan_k - 4'd1) + 15);
                                        wait_left    <= corrector_wait;
                                        requalify    <= 1'b0;
                                        launch_track <= 1'b1;
                                        lol          <= 1'b0;
                                        state        <= LAUNCH;
                                    end else if (scan_k != rescan_last) begin
                                        scan_k   <= scan_k + 4'd1;
                                        position <= 8'(31 * (scan_k + 4'd1));
                                    end else begin
                                        // missed: a whole scan of this band at the new code
                                        phase      <= SCAN;
                                        scan_k     <= 4'd0;
                                        position   <= 8'd0;
                                        prev_early <= 1'b0;
                                        best_valid <= 1'b0;
                                        crossings  <= 2'd0;
                                    end
                                end
                            endcase
                        end
                    end

                    SEARCH_RETRY: begin
                        if (count != 16'd0) begin
                            count <= count - 16'd1;
                        end else begin
                            band        <= 1'b0;
                            speed       <= SPEED_SLOWEST;
                            speed_fixed <= 1'b0;
                            phase       <= SCAN;
                            crossings   <= 2'd0;
                            scan_k      <= 4'd0;
                            position    <= 8'd0;
                            prev_early  <= 1'b0;
                            best_valid  <= 1'b0;
                            count       <= {8'd0, search_settle};
                            state      <= SEARCH_SETTLE;
                        end
                    end

                    // bang-bang tracking, one fine step an update
                    TRACK: begin
                        if (wait_left != 16'd0)
                            wait_left <= wait_left - 16'd1;

                        // Samples are skipped for track_blank cycles after a step, the
                        // latency of the output register and the input synchroniser;
                        // without this most votes predate the step and the dither
                        // grows to about three steps.
                        if (blank_left != 4'd0) begin
                            blank_left <= blank_left - 4'd1;
                        end else if (!vote_done) begin
                            samples     <= samples + 4'd1;
                            early_count <= early_total;
                        end else begin
                            samples     <= 4'd0;
                            early_count <= 5'd0;
                            blank_left  <= track_blank;

                            if (!hold && request_up && position != POSITION_MAX)
                                position <= position + 8'd1;
                            else if (!hold && request_down && position != 8'd0)
                                position <= position - 8'd1;
                            if (pin)
                                lol <= 1'b1;

                            if (window_end) begin
                                window_count  <= 5'd0;
                                ups           <= 5'd0;
                                downs         <= 5'd0;
                                window_pinned <= 1'b0;
                                if (qualified && wait_left == 16'd0) begin
                                    lock      <= 1'b1;
                                    lol       <= 1'b0;
                                    requalify <= 1'b0;
                                end else if (!qualified && lock) begin
                                    lock <= 1'b0;
                                    lol  <= 1'b1;
                                end
                            end else begin
                                window_count  <= window_count + 5'd1;
                                ups           <= ups_total;
                                downs         <= downs_total;
                                window_pinned <= window_pinned || pin;
                            end
                        end
                    end

                    LOST: begin
                        tx_en     <= 1'b0;
                        tx_rep_en <= 1'b0;
                        lock      <= 1'b0;
                        if (!lor) begin
                            if (resume_track) begin
                                wait_left    <= 16'd0;
                                requalify    <= 1'b1;
                                launch_track <= 1'b1;
                                state        <= LAUNCH;
                            end else begin
                                cal_err <= 1'b0;
                                count   <= 16'(START_CYCLES - 1);
                                state   <= START;
                            end
                        end
                    end

                    default: begin
                        state <= START;
                        count <= 16'(START_CYCLES - 1);
                    end
                endcase
            end
        end
    end
endmodule
