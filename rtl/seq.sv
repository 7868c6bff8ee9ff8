// Calibration sequencer for the seven comparator channels.
`timescale 1ns/1ps

module seq (
  input  logic clk,
  input  logic en,         // asynchronous, low resets
  input  logic grant,      // dead time from the MCU, synchronous to clk
  input  logic rate,       // high doubles every count, read while en is low
  output logic cal_in,
  output logic cal_loop,
  output logic cal_sense,
  output logic ready
);

  localparam int PRESET    = 32;
  localparam int CALIBRATE = 56;
  localparam int REFRESH   = 24;
  localparam int WATCHDOG  = 510;

  // PHASES
  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] PRESETTING = 3'd1;
  localparam logic [2:0] SENSING    = 3'd2;
  localparam logic [2:0] OPENING    = 3'd3;
  localparam logic [2:0] SETTLING   = 3'd4;
  localparam logic [2:0] RUNNING    = 3'd5;
  localparam logic [2:0] ENTERING   = 3'd6;
  localparam logic [2:0] REFRESHING = 3'd7;

  // SYNCHRONISER
  // The second flop resets the rest of the logic, so a low en acts at once
  // and its release comes on a clock edge.
  logic enable_meta;
  logic enabled;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enabled     <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enabled     <= enable_meta;
    end
  end

  // RATE
  // Captured on every edge while en is low and on the first edge after it
  // rises, so rate must be steady from before en rises.
  logic rate_held;

  always_ff @(posedge clk) begin
    if (!enable_meta)
      rate_held <= rate;
  end

  // PHASE LENGTHS
  logic [9:0] preset_count;
  logic [9:0] calibrate_count;
  logic [9:0] refresh_count;
  logic [9:0] watchdog_count;

  assign preset_count    = rate_held ? 10'(2 * PRESET - 1)    : 10'(PRESET - 1);
  assign calibrate_count = rate_held ? 10'(2 * CALIBRATE - 1) : 10'(CALIBRATE - 1);
  assign refresh_count   = rate_held ? 10'(2 * REFRESH - 1)   : 10'(REFRESH - 1);
  assign watchdog_count  = rate_held ? 10'(2 * WATCHDOG - 1)  : 10'(WATCHDOG - 1);

  // GRANT EDGE
  // The stored level resets high, so a grant held through reset is no edge.
  logic grant_last;
  logic grant_rise;

  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled)
      grant_last <= 1'b1;
    else
      grant_last <= grant;
  end

  assign grant_rise = grant && !grant_last;

  // PHASE AND COUNTER
  // One counter serves every phase. From the edge that opens the loop it
  // keeps counting down through run, so it is also the watchdog.
  logic [2:0] phase;
  logic [9:0] count;

  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      phase <= IDLE;
      count <= '0;
    end else begin
      case (phase)
        IDLE: begin
          phase <= PRESETTING;
          count <= preset_count;
        end

        PRESETTING: begin
          if (count == 0) begin
            phase <= SENSING;
            count <= calibrate_count;
          end else
            count <= count - 1'b1;
        end

        SENSING, REFRESHING: begin
          if (count == 0) begin
            phase <= OPENING;
            count <= watchdog_count;
          end else
            count <= count - 1'b1;
        end

        OPENING: begin
          phase <= SETTLING;
          count <= count - 1'b1;
        end

        SETTLING: begin
          phase <= RUNNING;
          count <= count - 1'b1;
        end

        // A grant counts only once ready is seen high, so a grant raised
        // in the last cycle of a calibration is ignored and not queued.
        RUNNING: begin
          if (count == 0 || (grant_rise && ready)) begin
            phase <= ENTERING;
            count <= refresh_count;
          end else
            count <= count - 1'b1;
        end

        ENTERING: begin
          phase <= REFRESHING;
          count <= count - 1'b1;
        end
      endcase
    end
  end

  // OUTPUT REGISTERS
  // Outputs follow the phase one cycle later. With the synchroniser this puts
  // the rise of ready at edge 94, counting the first edge after en as edge 1.
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      cal_in    <= 1'b1;
      cal_loop  <= 1'b0;
      cal_sense <= 1'b0;
      ready     <= 1'b0;
    end else begin
      cal_in    <= phase != SETTLING && phase != RUNNING;
      cal_loop  <= phase == PRESETTING || phase == SENSING || phase == REFRESHING;
      cal_sense <= phase == SENSING || phase == OPENING || phase == REFRESHING;
      ready     <= phase == RUNNING;
    end
  end

endmodule
