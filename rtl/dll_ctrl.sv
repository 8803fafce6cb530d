// -----------------------------------------------------------------------------
// dll_ctrl.sv  deskew loop controller
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_ctrl (
    input  logic        clk_ctl,
    input  logic        clk_aon,
    input  logic        rst_n,
    input  logic        early,
    input  logic        edge_ok,
    input  logic        cal_late,
    output logic        band,
    output logic [1:0]  speed,
    output logic [4:0]  even_sel,
    output logic [3:0]  odd_sel,
    output logic [30:0] pi_w,
    output logic [7:0]  mir_sel,
    output logic [4:0]  mir_trim,
    output logic        tx_en,
    output logic        tx_rep_en,
    output logic        fire,
    output logic        cal_en,
    output logic        lock,
    output logic        lol,
    output logic        lor,
    output logic        cal_err,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);
    logic rst_ctl_n;
    logic rst_aon_n;

    dll_reset_sync u_reset_ctl (.clk(clk_ctl), .rst_n(rst_n), .rst_n_sync(rst_ctl_n));
    dll_reset_sync u_reset_aon (.clk(clk_aon), .rst_n(rst_n), .rst_n_sync(rst_aon_n));

    // ------------------------------------------------------------------------
    // Crossings into clk_ctl
    // ------------------------------------------------------------------------
    logic        early_sync;
    logic        edge_ok_sync;
    logic        cal_late_sync;
    logic        lor_sync;
    logic        preset_toggle_sync;
    logic        preset_toggle;

    dll_sync #(.WIDTH(5)) u_sync_ctl (
        .clk   (clk_ctl),
        .rst_n (rst_ctl_n),
        .d     ({early, edge_ok, cal_late, lor, preset_toggle}),
        .q     ({early_sync, edge_ok_sync, cal_late_sync, lor_sync, preset_toggle_sync})
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [7:0]  preset_position;
    logic        preset_band;
    logic [1:0]  preset_speed;
    logic [7:0]  preset_mirror;
    logic        hold;
    logic        cal_votes3;
    logic [3:0]  track_votes;
    logic [15:0] corrector_wait;
    logic [7:0]  search_settle;
    logic [3:0]  track_blank;

    logic [7:0]  position;
    logic        seq_band;
    logic [1:0]  seq_speed;
    logic [7:0]  mirror_code;
    logic        seq_tx_en;
    logic        seq_tx_rep_en;
    logic        seq_fire;
    logic        seq_lock;
    logic [3:0]  state_code;

    dll_seq u_seq (
        .clk             (clk_ctl),
        .rst_n           (rst_ctl_n),
        .early           (early_sync),
        .edge_ok         (edge_ok_sync),
        .cal_late        (cal_late_sync),
        .lor             (lor_sync),
        .preset_toggle   (preset_toggle_sync),
        .preset_position (preset_position),
        .preset_band     (preset_band),
        .preset_speed    (preset_speed),
        .preset_mirror   (preset_mirror),
        .hold            (hold),
        .cal_votes3      (cal_votes3),
        .track_votes     (track_votes),
        .corrector_wait  (corrector_wait),
        .search_settle   (search_settle),
        .track_blank     (track_blank),
        .position        (position),
        .band            (seq_band),
        .speed           (seq_speed),
        .mirror_code     (mirror_code),
        .tx_en           (seq_tx_en),
        .tx_rep_en       (seq_tx_rep_en),
        .fire            (seq_fire),
        .cal_en          (cal_en),
        .lock            (seq_lock),
        .lol             (lol),
        .cal_err         (cal_err),
        .state_code      (state_code)
    );

    // ------------------------------------------------------------------------
    // Code outputs
    // ------------------------------------------------------------------------
    logic [3:0]  coarse;
    logic [4:0]  fine;
    logic [4:0]  even_target;
    logic [3:0]  odd_target;
    logic [30:0] weight_target;
    logic        even_moves;
    logic        odd_moves;
    logic        weight_moves;

    dll_decode u_decode (
        .position (position),
        .coarse   (coarse),
        .fine     (fine),
        .even_sel (even_target),
        .odd_sel  (odd_target),
        .weight   (weight_target)
    );

    assign even_moves   = even_target != even_sel;
    assign odd_moves    = odd_target != odd_sel;
    assign weight_moves = weight_target != pi_w;

    // A multiplexer may change its tap only while it has no weight (a: every w
    // high, b: every w low). When one tap and the weight change together, the
    // step that leaves the moving multiplexer at zero weight goes first and the
    // other follows one cycle later.
    always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
        if (!rst_ctl_n) begin
            even_sel <= 5'b00001;
            odd_sel  <= 4'b0001;
            pi_w     <= '0;
            band     <= 1'b0;
            speed    <= 2'd3;
            mir_sel  <= 8'b00000001;
            mir_trim <= 5'd0;
        end else begin
            if (even_moves && !odd_moves && weight_moves) begin
                if (&weight_target)
                    pi_w <= weight_target;
                else
                    even_sel <= even_target;
            end else if (odd_moves && !even_moves && weight_moves) begin
                if (~|weight_target)
                    pi_w <= weight_target;
                else
                    odd_sel <= odd_target;
            end else begin
                even_sel <= even_target;
                odd_sel  <= odd_target;
                pi_w     <= weight_target;
            end

            band  <= seq_band;
            speed <= seq_speed;
            for (int i = 0; i < 8; i++)
                mir_sel[i] <= (3'(i) <= mirror_code[7:5]);
            mir_trim <= mirror_code[4:0];
        end
    end

    // ------------------------------------------------------------------------
    // Loss of reference
    // ------------------------------------------------------------------------
    logic [2:0] alive_count;
    logic       alive;

    always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
        if (!rst_ctl_n) begin
            alive_count <= 3'd0;
            alive       <= 1'b0;
        end else begin
            alive_count <= alive_count + 3'd1;
            if (alive_count == 3'd7)
                alive <= !alive;
        end
    end

    dll_lor u_lor (.clk_aon(clk_aon), .rst_n(rst_aon_n), .alive(alive), .lor(lor));

    // clk_ctl is stopped while lor is high, so the clk_aon flop gates the
    // launch outputs and lock itself
    assign tx_en     = seq_tx_en && !lor;
    assign tx_rep_en = seq_tx_rep_en && !lor;
    assign fire      = seq_fire && !lor;
    assign lock      = seq_lock && !lor;

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------
    logic        status_lock;
    logic        status_lol;
    logic        status_cal_err;
    logic        status_band;
    logic [1:0]  status_speed;
    logic [3:0]  status_state;
    logic [7:0]  status_position;
    logic [3:0]  status_coarse;
    logic [4:0]  status_fine;
    logic [7:0]  status_mirror;

    // multi-bit status is quasi-static and read for monitoring only
    dll_sync #(.WIDTH(35)) u_sync_aon (
        .clk   (clk_aon),
        .rst_n (rst_aon_n),
        .d     ({lock, lol, cal_err, band, speed, state_code, position, coarse, fine, mirror_code}),
        .q     ({status_lock, status_lol, status_cal_err, status_band, status_speed, status_state,
                 status_position, status_coarse, status_fine, status_mirror})
    );

    dll_regs u_regs (
        .clk_aon         (clk_aon),
        .rst_n           (rst_aon_n),
        .reg_we          (reg_we),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .lock            (status_lock),
        .lol             (status_lol),
        .lor             (lor),
        .cal_err         (status_cal_err),
        .band            (status_band),
        .speed           (status_speed),
        .state_code      (status_state),
        .position        (status_position),
        .coarse          (status_coarse),
        .fine            (status_fine),
        .mirror_code     (status_mirror),
        .preset_toggle   (preset_toggle),
        .preset_position (preset_position),
        .preset_band     (preset_band),
        .preset_speed    (preset_speed),
        .preset_mirror   (preset_mirror),
        .hold            (hold),
        .cal_votes3      (cal_votes3),
        .track_votes     (track_votes),
        .corrector_wait  (corrector_wait),
        .search_settle   (search_settle),
        .track_blank     (track_blank)
    );
endmodule
