// -----------------------------------------------------------------------------
// dll_regs.sv  register block on the always-on clock
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_regs #(
    parameter logic [15:0] VERSION = 16'h0001
) (
    input  logic        clk_aon,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // status, synchronised to clk_aon
    input  logic        lock,
    input  logic        lol,
    input  logic        lor,
    input  logic        cal_err,
    input  logic        band,
    input  logic [1:0]  speed,
    input  logic [3:0]  state_code,
    input  logic [7:0]  position,
    input  logic [3:0]  coarse,
    input  logic [4:0]  fine,
    input  logic [7:0]  mirror_code,

    // overrides
    output logic        preset_toggle,
    output logic [7:0]  preset_position,
    output logic        preset_band,
    output logic [1:0]  preset_speed,
    output logic [7:0]  preset_mirror,
    output logic        hold,
    output logic        cal_votes3,
    output logic [3:0]  track_votes,
    output logic [15:0] corrector_wait,
    output logic [7:0]  search_settle,
    output logic [3:0]  track_blank
);
    localparam logic [3:0] ADDR_VERSION       = 4'h0;
    localparam logic [3:0] ADDR_STATUS        = 4'h1;
    localparam logic [3:0] ADDR_POSITION      = 4'h2;
    localparam logic [3:0] ADDR_FINE          = 4'h3;
    localparam logic [3:0] ADDR_MIRROR        = 4'h4;
    localparam logic [3:0] ADDR_CONTROL       = 4'h8;
    localparam logic [3:0] ADDR_PRESET        = 4'h9;
    localparam logic [3:0] ADDR_PRESET_MIRROR = 4'hA;
    localparam logic [3:0] ADDR_WAIT          = 4'hB;
    localparam logic [3:0] ADDR_TIMING        = 4'hC;

    // write
    always_ff @(posedge clk_aon or negedge rst_n) begin
        if (!rst_n) begin
            preset_toggle   <= 1'b0;
            preset_position <= 8'd0;
            preset_band     <= 1'b0;
            preset_speed    <= 2'd3;
            preset_mirror   <= 8'd0;
            hold            <= 1'b0;
            cal_votes3      <= 1'b0;
            track_votes     <= 4'd4;
            corrector_wait  <= 16'd125;
            search_settle   <= 8'd6;
            track_blank     <= 4'd3;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL: begin
                    preset_toggle <= preset_toggle ^ reg_wdata[0];
                    hold          <= reg_wdata[1];
                    cal_votes3    <= reg_wdata[2];
                    track_votes   <= reg_wdata[7:4];
                end
                ADDR_PRESET: begin
                    preset_position <= reg_wdata[7:0];
                    preset_band     <= reg_wdata[8];
                    preset_speed    <= reg_wdata[10:9];
                end
                ADDR_PRESET_MIRROR: preset_mirror  <= {reg_wdata[2:0], reg_wdata[12:8]};
                ADDR_WAIT:          corrector_wait <= reg_wdata;
                ADDR_TIMING: begin
                    search_settle <= reg_wdata[7:0];
                    track_blank   <= reg_wdata[11:8];
                end
                default: ;
            endcase
        end
    end

    // read, one cycle of latency
    always_ff @(posedge clk_aon or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 16'd0;
        end else begin
            case (reg_addr)
                ADDR_VERSION:       reg_rdata <= VERSION;
                ADDR_STATUS:        reg_rdata <= {4'd0, state_code, 1'd0, speed, band, cal_err, lor, lol, lock};
                ADDR_POSITION:      reg_rdata <= {8'd0, position};
                ADDR_FINE:          reg_rdata <= {3'd0, fine, 4'd0, coarse};
                ADDR_MIRROR:        reg_rdata <= {3'd0, mirror_code[4:0], 5'd0, mirror_code[7:5]};
                ADDR_CONTROL:       reg_rdata <= {8'd0, track_votes, 1'b0, cal_votes3, hold, 1'b0};
                ADDR_PRESET:        reg_rdata <= {5'd0, preset_speed, preset_band, preset_position};
                ADDR_PRESET_MIRROR: reg_rdata <= {3'd0, preset_mirror[4:0], 5'd0, preset_mirror[7:5]};
                ADDR_WAIT:          reg_rdata <= corrector_wait;
                ADDR_TIMING:        reg_rdata <= {4'd0, track_blank, search_settle};
                default:            reg_rdata <= 16'd0;
            endcase
        end
    end
endmodule
