// Trim search of the load select and code

module xo_trim #(
  parameter int WINDOW_LOG2 = 22,         // crystal cycles counted per code step, 2^22
  parameter int SELECT_WINDOW_LOG2 = 18,  // crystal cycles counted per select, 2^18
  parameter int WAIT_CYCLES = 8192,       // reference cycles after each change before counting
  parameter int COUNT_WIDTH = 26
) (
  input  logic                   ref_clk,     // tester reference, 50 MHz in the benches
  input  logic                   rst_n,       // asynchronous, active low
  input  logic                   xtal_clk,    // CLK of the oscillator, about 25 MHz
  input  logic                   start,       // reference domain; a rising edge starts a search
  input  logic [COUNT_WIDTH-1:0] target,      // reference cycles expected in 2^22 cycles at f_nom
  output logic [1:0]             sel,         // drives SEL[1:0]
  output logic [6:0]             trim,        // drives TRIM[6:0]
  output logic                   busy,
  output logic                   done,        // high from the end of a search until the next start
  output logic [COUNT_WIDTH-1:0] count,       // last measured count
  output logic                   count_valid  // one reference cycle when count is new
);

  localparam int WaitWidth = $clog2(WAIT_CYCLES + 1);
  localparam logic [WaitWidth-1:0] WaitLast = WaitWidth'(WAIT_CYCLES - 1);
  localparam int Scale = WINDOW_LOG2 - SELECT_WINDOW_LOG2;
  localparam int WideWidth = COUNT_WIDTH + Scale;

  localparam logic [1:0] Idle    = 2'd0;
  localparam logic [1:0] Settle  = 2'd1;
  localparam logic [1:0] Measure = 2'd2;
  localparam logic [1:0] Decide  = 2'd3;

  // Reset release, reference domain
  logic [1:0] ref_reset;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_reset <= 2'b00;
    else ref_reset <= {ref_reset[0], 1'b1};
  end
  logic ref_rst_n;
  assign ref_rst_n = ref_reset[1];

  // Reset release, crystal domain
  logic [1:0] xtal_reset;
  always_ff @(posedge xtal_clk or negedge rst_n) begin
    if (!rst_n) xtal_reset <= 2'b00;
    else xtal_reset <= {xtal_reset[0], 1'b1};
  end
  logic xtal_rst_n;
  assign xtal_rst_n = xtal_reset[1];

  // Window of 2^WINDOW_LOG2 or 2^SELECT_WINDOW_LOG2 crystal cycles, crystal domain
  // The two requests are one-hot levels, and only one of them changes at a time, so each
  // bit has its own two-flop synchroniser.
  logic [1:0] request;  // bit 1 asks for the short window, bit 0 for the full one
  logic [1:0] request_meta;
  logic [1:0] request_sync;
  logic [1:0] request_seen;
  logic short_window;
  logic window;
  logic [WINDOW_LOG2-1:0] cycles;

  always_ff @(posedge xtal_clk or negedge xtal_rst_n) begin
    if (!xtal_rst_n) begin
      request_meta <= 2'b00;
      request_sync <= 2'b00;
      request_seen <= 2'b00;
      short_window <= 1'b0;
      window <= 1'b0;
      cycles <= '0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      request_seen <= request_sync;
      if (|(request_sync & ~request_seen)) begin
        window <= 1'b1;
        short_window <= request_sync[1];
        cycles <= '0;
      end else if (window) begin
        cycles <= cycles + 1'b1;
        if (short_window ? &cycles[SELECT_WINDOW_LOG2-1:0] : &cycles) window <= 1'b0;
      end
    end
  end

  // Window back into the reference domain
  // Both of its edges pass the same two flops, so the count of reference cycles
  // while window_sync[1] is high is within one of the window's length.
  logic [2:0] window_sync;
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) window_sync <= 3'b000;
    else window_sync <= {window_sync[1:0], window};
  end
  logic window_ref, window_end;
  assign window_ref = window_sync[1];
  assign window_end = window_sync[2] && !window_sync[1];

  // Distance of the new count from the target
  logic [COUNT_WIDTH-1:0] goal;
  logic [COUNT_WIDTH-1:0] distance;
  assign distance = (count > goal) ? count - goal : goal - count;

  // Distance of a select's count, scaled to the full window, from the target
  logic [WideWidth-1:0] scaled_count;
  logic [WideWidth-1:0] wide_goal;
  logic [WideWidth-1:0] select_distance;
  assign scaled_count = {count, Scale'(0)};
  assign wide_goal = WideWidth'(goal);
  assign select_distance = (scaled_count > wide_goal) ? scaled_count - wide_goal : wide_goal - scaled_count;

  // Select kept after each survey step
  // A tie keeps the lower select, which was measured first and loads the crystal least.
  logic [1:0] best;
  logic [WideWidth-1:0] best_distance;
  logic [1:0] chosen;
  assign chosen = (sel == 2'd0 || select_distance < best_distance) ? sel : best;

  // Search, reference domain
  logic [1:0] state;
  logic start_seen;
  logic [WaitWidth-1:0] settle;
  logic [COUNT_WIDTH-1:0] counter;
  logic surveying;
  logic [1:0] aim;
  logic [6:0] code;
  logic [6:0] probe;
  logic neighbour;
  logic [COUNT_WIDTH-1:0] lower_distance;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state <= Idle;
      start_seen <= 1'b1;
      settle <= '0;
      counter <= '0;
      surveying <= 1'b0;
      aim <= 2'd0;
      best <= 2'd0;
      best_distance <= '0;
      code <= 7'd0;
      probe <= 7'd0;
      neighbour <= 1'b0;
      lower_distance <= '0;
      goal <= '0;
      request <= 2'b00;
      sel <= 2'd0;
      trim <= 7'd0;
      busy <= 1'b0;
      done <= 1'b0;
      count <= '0;
      count_valid <= 1'b0;
    end else begin
      start_seen <= start;
      count_valid <= 1'b0;

      case (state)
        // Start at code 64 and walk down to select 0
        Idle: begin
          if (start && !start_seen) begin
            goal <= target;
            surveying <= 1'b1;
            aim <= 2'd0;
            code <= 7'd0;
            probe <= 7'b1000000;
            neighbour <= 1'b0;
            trim <= 7'b1000000;
            busy <= 1'b1;
            done <= 1'b0;
            settle <= '0;
            state <= Settle;
          end
        end

        // Let the pins settle after a change, then step the select or measure
        // The select moves by one value per wait, because a larger jump lifts the swing on
        // the banks' off plates too far.
        Settle: begin
          if (settle != WaitLast) begin
            settle <= settle + 1'b1;
          end else if (sel != aim) begin
            sel <= (sel < aim) ? sel + 2'd1 : sel - 2'd1;
            settle <= '0;
          end else begin
            counter <= '0;
            request <= surveying ? 2'b10 : 2'b01;
            state <= Measure;
          end
        end

        // Count reference cycles over the window
        // The count saturates, so a crystal clock far too slow still reads as slow.
        Measure: begin
          if (window_ref && !(&counter)) counter <= counter + 1'b1;
          if (window_end) begin
            request <= 2'b00;
            count <= counter;
            count_valid <= 1'b1;
            state <= Decide;
          end
        end

        // Aim at the next select, or set the next code from the count
        // A new aim skips the wait, so the select steps at once and the wait follows the step.
        Decide: begin
          settle <= '0;
          state <= Settle;
          if (surveying) begin
            best <= chosen;
            if (chosen == sel) best_distance <= select_distance;
            settle <= WaitLast;
            if (aim != 2'd3) begin
              aim <= aim + 2'd1;
            end else begin
              surveying <= 1'b0;
              aim <= chosen;
            end
          end else if (neighbour) begin
            if (distance >= lower_distance) trim <= code;
            busy <= 1'b0;
            done <= 1'b1;
            state <= Idle;
          end else if (probe == 7'd0) begin
            lower_distance <= distance;
            neighbour <= 1'b1;
            if (code != 7'd127) trim <= code + 7'd1;
          end else if (count <= goal) begin
            code <= trim;
            probe <= probe >> 1;
            trim <= trim | (probe >> 1);
          end else begin
            probe <= probe >> 1;
            trim <= code | (probe >> 1);
          end
        end
      endcase
    end
  end

endmodule
