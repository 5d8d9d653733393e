// Sweeps both offset DACs and sums each decision class's ones density into a threshold.
module cal_measure (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        shape,          // classify decisions by own edges, else by slicer only
  input  logic [15:0] raw,
  input  logic        raw_valid,
  input  logic [23:0] own,            // from own_align
  output logic        busy,
  output logic        timeout,
  output logic [4:0]  code,
  output logic [9:0]  sum_e,          // static: slicer E (odd bits), slicer O (even bits)
  output logic [9:0]  sum_o,
  output logic [79:0] sums,           // shape: class {slicer E, rising, at the crossing} x 10 bits
  output logic        e_leads         // shape: E's position at the crossing comes before O's
);

  // A threshold is the sum over the 32 codes of the ones density at each code, in 1/16 of a
  // code, so 0 and 512 mean no crossing inside the DAC and the result is finer than a code.
  localparam int PER_CODE = 16;            // decisions of each class at every code
  // one word of each for the register that the received word comes through
  localparam logic [4:0] SETTLE = 5'd9;    // words after a code change
  localparam logic [4:0] SETTLE_FIRST = 5'd17;
  localparam logic [8:0] PATIENCE = 9'd300; // cycles for one code

  // CLASSES
  // A slicer's position at the crossing is its last before the echo crosses (own edge at n + 1)
  // or its first after (own edge at n), and the position after it lies 2 UI later (own edge at
  // n - 1 or n - 2). The four positions around each crossing are where the residual of a shape
  // error is largest. The calibration pattern puts own edges 8 UI apart, so a class meets at
  // most one event in a word, and every edge falls on the same parity.
  logic [7:0] event_hit, event_one;
  logic e_before;

  always_comb begin
    logic [23:0] a;
    logic edge_next, edge_0, edge_1, edge_2, rise_after, rise_at, after, at;
    a = own;
    event_hit = '0;
    event_one = '0;
    e_before = 1'b0;
    for (int n = 0; n < 16; n++) begin
      // a[n + 7] is own bit under received position n
      edge_next = a[n + 8] != a[n + 7];
      edge_0 = a[n + 7] != a[n + 6];
      edge_1 = a[n + 6] != a[n + 5];
      edge_2 = a[n + 5] != a[n + 4];
      at = edge_next | edge_0;
      after = edge_1 | edge_2;
      rise_at = edge_next ? a[n + 8] : a[n + 7];
      rise_after = edge_1 ? a[n + 6] : a[n + 5];
      if (edge_next && n % 2 == 1) e_before = 1'b1;
      for (int c = 0; c < 8; c++) begin
        if ((n % 2 == c / 4) && ((c % 2 == 1) ? at : after)
            && ((c % 2 == 1) ? rise_at : rise_after) == ((c / 2) % 2 == 1)) begin
          event_hit[c] = 1'b1;
          event_one[c] = event_one[c] | raw[n];
        end
      end
    end
  end

  // SWEEP
  logic settling;
  logic [4:0] wait_words;
  logic [8:0] spent;
  logic [4:0] count [8];
  logic [3:0] static_words;
  logic all_counted;
  logic [4:0] ones_e, ones_o;

  always_comb begin
    all_counted = 1'b1;
    for (int c = 0; c < 8; c++) if (count[c] != 5'(PER_CODE)) all_counted = 1'b0;
    ones_e = '0;
    ones_o = '0;
    for (int n = 0; n < 16; n += 2) begin
      ones_o = ones_o + 5'(raw[n]);
      ones_e = ones_e + 5'(raw[n + 1]);
    end
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      busy <= 1'b0;
      timeout <= 1'b0;
      code <= '0;
      settling <= 1'b0;
      wait_words <= '0;
      spent <= '0;
      static_words <= '0;
      sum_e <= '0;
      sum_o <= '0;
      sums <= '0;
      e_leads <= 1'b0;
      for (int c = 0; c < 8; c++) count[c] <= '0;
    end else if (start) begin
      busy <= 1'b1;
      timeout <= 1'b0;
      code <= '0;
      settling <= 1'b1;
      wait_words <= SETTLE_FIRST;
      spent <= '0;
      static_words <= '0;
      sum_e <= '0;
      sum_o <= '0;
      sums <= '0;
      e_leads <= 1'b0;
      for (int c = 0; c < 8; c++) count[c] <= '0;
    end else if (busy) begin
      spent <= spent + 9'd1;
      if (spent == PATIENCE) begin
        busy <= 1'b0;
        timeout <= 1'b1;
      end else if (settling) begin
        if (raw_valid) begin
          if (wait_words == 5'd1) settling <= 1'b0;
          wait_words <= wait_words - 5'd1;
        end
      end else if ((shape && all_counted) || (!shape && static_words == 4'(PER_CODE / 8))) begin
        static_words <= '0;
        for (int c = 0; c < 8; c++) count[c] <= '0;
        spent <= '0;
        if (code == 5'd31) begin
          busy <= 1'b0;
        end else begin
          code <= code + 5'd1;
          settling <= 1'b1;
          wait_words <= SETTLE;
        end
      end else if (raw_valid) begin
        if (shape) begin
          if (e_before) e_leads <= 1'b1;
          for (int c = 0; c < 8; c++)
            if (event_hit[c] && count[c] != 5'(PER_CODE)) begin
              count[c] <= count[c] + 5'd1;
              sums[10 * c +: 10] <= sums[10 * c +: 10] + 10'(event_one[c]);
            end
        end else begin
          static_words <= static_words + 4'd1;
          sum_e <= sum_e + 10'(ones_e);
          sum_o <= sum_o + 10'(ones_o);
        end
      end
    end

endmodule
