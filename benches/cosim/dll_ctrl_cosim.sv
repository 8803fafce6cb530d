// -----------------------------------------------------------------------------
// dll_ctrl_cosim.sv  bench-only top for d_cosim, optional presets
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

`ifndef PRESET_ENABLE
`define PRESET_ENABLE 0
`endif
`ifndef PRESET_POSITION
`define PRESET_POSITION 0
`endif
`ifndef PRESET_BAND
`define PRESET_BAND 0
`endif
`ifndef PRESET_SPEED
`define PRESET_SPEED 3
`endif
`ifndef PRESET_COARSE
`define PRESET_COARSE 0
`endif
`ifndef PRESET_TRIM
`define PRESET_TRIM 0
`endif
`ifndef SEARCH_SETTLE
`define SEARCH_SETTLE 6
`endif
`ifndef TRACK_VOTES
`define TRACK_VOTES 4
`endif

// d_cosim takes the ports of the single top module in declaration order,
// inputs first, then outputs, each vector from its highest bit down.
module dll_ctrl_cosim (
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
    output logic        cal_err
);
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;

    dll_ctrl u_ctrl (.*);

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_aon);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_aon);
        reg_we    = 1'b0;
    endtask

    // presets after reset, then straight into tracking; registers left at
    // their reset values are not written, which keeps the settling run short
    initial begin
        reg_we    = 1'b0;
        reg_addr  = 4'h0;
        reg_wdata = 16'h0000;
        if (`PRESET_ENABLE) begin
            @(posedge rst_n);
            repeat (3) @(posedge clk_aon);
            write_register(4'h9, 16'(`PRESET_POSITION) | (16'(`PRESET_BAND) << 8) | (16'(`PRESET_SPEED) << 9));
            write_register(4'hA, 16'(`PRESET_COARSE) | (16'(`PRESET_TRIM) << 8));
`ifdef PRESET_WAIT
            write_register(4'hB, 16'(`PRESET_WAIT));
`endif
`ifdef TRACK_BLANK
            write_register(4'hC, 16'(`SEARCH_SETTLE) | (16'(`TRACK_BLANK) << 8));
`endif
            write_register(4'h8, 16'h0001 | (16'(`TRACK_VOTES) << 4));
        end
    end

`ifdef PRESET_STATE
    // Tracking from the first controller cycle: the reset synchronisers are
    // released and the sequencer, registers and code outputs are deposited as
    // the register presets would leave them, which saves the 60 ns or more
    // that the synchronisers and the launch take on the product path. rst_n
    // starts high, which Icarus sees as a rising edge at time zero, so the
    // deposit waits for the end of the reset pulse itself.
    initial begin
        @(negedge rst_n);
        @(posedge rst_n);
        #1;
        u_ctrl.u_reset_ctl.meta           = 1'b1;
        u_ctrl.u_reset_ctl.rst_n_sync     = 1'b1;
        u_ctrl.u_reset_aon.meta           = 1'b1;
        u_ctrl.u_reset_aon.rst_n_sync     = 1'b1;
        u_ctrl.u_regs.preset_position     = 8'(`PRESET_POSITION);
        u_ctrl.u_regs.preset_band         = 1'(`PRESET_BAND);
        u_ctrl.u_regs.preset_speed        = 2'(`PRESET_SPEED);
        u_ctrl.u_regs.preset_mirror       = {3'(`PRESET_COARSE), 5'(`PRESET_TRIM)};
        u_ctrl.u_regs.track_votes         = 4'(`TRACK_VOTES);
`ifdef TRACK_BLANK
        u_ctrl.u_regs.track_blank         = 4'(`TRACK_BLANK);
`endif
        u_ctrl.u_seq.position             = 8'(`PRESET_POSITION);
        u_ctrl.u_seq.band                 = 1'(`PRESET_BAND);
        u_ctrl.u_seq.speed                = 2'(`PRESET_SPEED);
        u_ctrl.u_seq.mirror_code          = {3'(`PRESET_COARSE), 5'(`PRESET_TRIM)};
        u_ctrl.u_seq.launch_track         = 1'b1;
        u_ctrl.u_seq.wait_left            = u_ctrl.u_regs.corrector_wait;
`ifdef PRESET_FIRST_BLANK
        u_ctrl.u_seq.blank_left           = 4'(`PRESET_FIRST_BLANK);
`else
        u_ctrl.u_seq.blank_left           = u_ctrl.u_regs.track_blank;
`endif
        u_ctrl.u_seq.tx_rep_en            = 1'b1;
        u_ctrl.u_seq.state                = u_ctrl.u_seq.TRACK;
        #1;
        u_ctrl.even_sel                   = u_ctrl.even_target;
        u_ctrl.odd_sel                    = u_ctrl.odd_target;
        u_ctrl.pi_w                       = u_ctrl.weight_target;
        u_ctrl.band                       = u_ctrl.seq_band;
        u_ctrl.speed                      = u_ctrl.seq_speed;
        for (int i = 0; i < 8; i++)
            u_ctrl.mir_sel[i]             = (3'(i) <= u_ctrl.mirror_code[7:5]);
        u_ctrl.mir_trim                   = u_ctrl.mirror_code[4:0];
    end
`endif
endmodule
