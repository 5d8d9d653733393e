// Learns where the near end's own bits fall in the received words from its unreplicated echo.
module own_align (
  input  logic        clk,
  input  logic        reset,
  input  logic [15:0] own_word,      // line word sent this cycle
  input  logic [15:0] raw,
  input  logic        raw_valid,
  input  logic        learn,         // start a search
  output logic        busy,
  output logic        ok,            // the best delay matched well enough
  output logic [7:0]  delay,         // received bit n holds own bit n - delay
  output logic [23:0] own            // own bits under received positions -7 .. 16
);

  localparam int WORDS = 17;                  // own words kept, one for the received word's register
  localparam logic [7:0] LAST = 8'd232;       // longest delay the history covers
  // Eight words span eight inversion bits of the pattern's PRBS7, and no seven of them
  // repeat at a shift, so a delay one or more periods off cannot match a whole window.
  localparam int COMPARE = 8;                 // received words compared per delay
  localparam logic [7:0] ACCEPT = 8'd32;      // mismatches of 128 still taken as a match
  localparam logic [6:0] PATIENCE = 7'd64;    // cycles without a received word

  // HISTORY
  // The newest own word is in the top 16 bits; received position n of this cycle's word
  // holds own bit 239 + n - delay of the history. The received word comes through a register
  // on the word clock, so the history keeps one word more than the longest delay needs.
  logic [16 * WORDS - 1:0] history;
  always_ff @(posedge clk or posedge reset)
    if (reset) history <= '0;
    else history <= {own_word, history[16 * WORDS - 1:16]};

  assign own = history[9'(LAST - delay) +: 24];

  // SEARCH
  logic [7:0] mismatches, best;
  logic [6:0] idle;
  logic [7:0] best_delay;
  logic [2:0] compared;
  logic [4:0] this_word;
  logic finishing;

  always_comb begin
    this_word = '0;
    for (int n = 0; n < 16; n++) this_word = this_word + 5'(raw[n] ^ own[n + 7]);
  end

  assign finishing = raw_valid && compared == 3'(COMPARE - 1);

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      busy <= 1'b0;
      ok <= 1'b0;
      delay <= '0;
      mismatches <= '0;
      best <= '1;
      best_delay <= '0;
      compared <= '0;
      idle <= '0;
    end else if (learn) begin
      busy <= 1'b1;
      ok <= 1'b0;
      delay <= '0;
      mismatches <= '0;
      best <= '1;
      compared <= '0;
      idle <= '0;
    end else if (busy) begin
      idle <= raw_valid ? '0 : idle + 7'd1;
      if (idle == PATIENCE) begin
        busy <= 1'b0;
        ok <= 1'b0;
      end else if (finishing) begin
        compared <= '0;
        mismatches <= '0;
        if (mismatches + 8'(this_word) < best) begin
          best <= mismatches + 8'(this_word);
          best_delay <= delay;
        end
        if (delay == LAST) begin
          busy <= 1'b0;
          if (mismatches + 8'(this_word) < best) begin
            ok <= (mismatches + 8'(this_word)) <= ACCEPT;
          end else begin
            ok <= best <= ACCEPT;
            delay <= best_delay;
          end
        end else begin
          delay <= delay + 8'd1;
        end
      end else if (raw_valid) begin
        compared <= compared + 3'd1;
        mismatches <= mismatches + 8'(this_word);
      end
    end

endmodule
