// Reference model of the sequencer's phase table, for its self-checking bench.
`timescale 1ns/1ps

module seq_model (
  input  logic clk,
  input  logic en,
  input  logic grant,
  input  logic rate,
  output logic cal_in,
  output logic cal_loop,
  output logic cal_sense,
  output logic ready
);

  localparam int PRESET    = 32;
  localparam int CALIBRATE = 56;
  localparam int REFRESH   = 24;
  localparam int WATCHDOG  = 510;

  // The outputs keep their reset levels for three edges after en rises, so
  // cal_loop rises at edge 4 and ready at edge 94.
  localparam int WAKE = 3;

  // PHASES AS THE OUTPUTS SHOW THEM
  // The exit is the loop opening and the release of the inputs, one cycle
  // each. A refresh shows its entry on its first cycle and senses after it.
  typedef enum {WAKING, PRESETTING, CALIBRATING, EXITING, RUNNING, REFRESHING} phase_t;

  phase_t phase;
  int     cycle;       // edges the phase has shown, 1 on its first
  int     scale;
  int     edge_count;  // edges since en rose
  int     loop_open;   // edge where cal_loop last fell
  logic   grant_seen;  // grant at the previous edge
  logic   granted;

  function automatic int length(input phase_t shown);
    case (shown)
      WAKING:      return WAKE;
      PRESETTING:  return scale * PRESET;
      CALIBRATING: return scale * CALIBRATE;
      EXITING:     return 2;
      REFRESHING:  return scale * REFRESH;
      default:     return 0;
    endcase
  endfunction

  function automatic logic [3:0] levels(input phase_t shown, input int at);
    case (shown)
      WAKING:      return 4'b1000;
      PRESETTING:  return 4'b1100;
      CALIBRATING: return 4'b1110;
      EXITING:     return at == 1 ? 4'b1010 : 4'b0000;
      RUNNING:     return 4'b0001;
      REFRESHING:  return at == 1 ? 4'b1000 : 4'b1110;
      default:     return 4'bxxxx;
    endcase
  endfunction

  task automatic enter(input phase_t next);
    phase = next;
    cycle = 1;
    if (next == EXITING)
      loop_open = edge_count;
  endtask

  // PHASE TABLE
  always @(posedge clk or negedge en) begin
    if (!en) begin
      phase      = WAKING;
      cycle      = 0;
      edge_count = 0;
      grant_seen = 1'b1;
      granted    = 1'b0;
    end else begin
      logic running_before;

      running_before = phase == RUNNING;
      edge_count     = edge_count + 1;

      // rate holds its level of en low through the first edge, where it is
      // read, and is ignored after it.
      if (edge_count == 1)
        scale = rate ? 2 : 1;

      if (phase == RUNNING) begin
        if (granted || edge_count - loop_open == scale * WATCHDOG)
          enter(REFRESHING);
      end else if (cycle == length(phase)) begin
        case (phase)
          WAKING:      enter(PRESETTING);
          PRESETTING:  enter(CALIBRATING);
          CALIBRATING: enter(EXITING);
          EXITING:     enter(RUNNING);
          REFRESHING:  enter(EXITING);
          default:     ;
        endcase
      end else
        cycle = cycle + 1;

      // A grant counts where ready is high on both sides of the edge that
      // sees it rise, and its refresh shows from the next edge.
      granted    = running_before && phase == RUNNING && grant && !grant_seen;
      grant_seen = grant;
    end

    {cal_in, cal_loop, cal_sense, ready} = levels(phase, cycle);
  end

endmodule
