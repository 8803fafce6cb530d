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
            write_register(4'h9, 16'(`PRESET_POSITION) | (16'(`PRESET_BAND) << 8));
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
endmodule
