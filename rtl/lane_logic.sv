// Logic of one lane end: host words, serialising, elastic buffer, alignment, PRBS and calibration.
module lane_logic
  import lane_pkg::*;
(
  input  logic        reset,
  input  logic [6:0]  lane_seed,    // tied per lane, so neighbours' calibration patterns differ
  input  logic        ckw,          // 100 MHz word clock from the serialiser
  input  logic        ck200_tx,     // 200 MHz from the serialiser
  input  logic        ck200_rx,     // 200 MHz from the deserialiser, partner's phase
  // host
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic [15:0] tx_data,
  input  logic        tx_valid,
  output logic        tx_ready,
  output logic [15:0] rx_data,
  output logic        rx_valid,
  input  logic        rx_ready,
  // analog
  output logic [7:0]  txd,
  output logic        mode1,
  output logic        mode0,
  output logic [3:0]  drv_z,
  output logic        rep_en,
  output logic [4:0]  trim,
  output logic [2:0]  shp,
  output logic [4:0]  os_e,
  output logic [4:0]  os_o,
  output logic        fe_en,
  output logic        ck_en,
  output logic [6:0]  dly,
  output logic        ser_en,
  input  logic [7:0]  rxd
);

  // RESETS AND WORD PHASE
  logic word_reset, tx_reset, word_toggle, mid;
  reset_sync word_reset_sync (.clk(ckw), .reset_in(reset), .reset_out(word_reset));
  reset_sync tx_reset_sync (.clk(ck200_tx), .reset_in(reset), .reset_out(tx_reset));

  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) word_toggle <= 1'b0;
    else word_toggle <= ~word_toggle;

  word_phase phase (.ck200(ck200_tx), .reset(tx_reset), .word_toggle(word_toggle), .mid(mid));

  // The serialiser clocks this logic, so it runs through reset and idle.
  assign ser_en = 1'b1;

  // REGISTERS
  logic start, partner, end_turn, clear, half, idle, host;
  logic [1:0] park;
  logic [6:0] seed;
  logic [4:0] trim_reg, os_e_reg, os_o_reg;
  logic [2:0] shp_reg;
  logic [15:0] status;
  logic [15:0] errors, last_strength, last_shape, last_residual;
  logic [7:0] own_delay;

  logic seq_trim_write, seq_shp_write, seq_os_write;
  logic [4:0] seq_trim, seq_os_e, seq_os_o;
  logic [2:0] seq_shp;
  logic in_turn, driving, busy, done, echo_timeout, offset_timeout, seq_rep_en;
  logic [1:0] seq_pattern;

  lane_regs regs (
    .clk(ckw), .reset(word_reset), .lane_seed(lane_seed), .addr(reg_addr), .wdata(reg_wdata),
    .we(reg_we), .rdata(reg_rdata), .start(start), .partner(partner), .end_turn(end_turn),
    .clear(clear),
    .half(half), .idle(idle), .park(park), .host(host), .seed(seed), .drv_z(drv_z),
    .trim(trim_reg), .shp(shp_reg), .os_e(os_e_reg), .os_o(os_o_reg), .dly(dly),
    .cal_owns_codes(driving), .trim_write(seq_trim_write), .trim_found(seq_trim),
    .shp_write(seq_shp_write), .shp_found(seq_shp), .os_write(seq_os_write),
    .os_e_found(seq_os_e), .os_o_found(seq_os_o), .status(status), .errors(errors),
    .own_delay(own_delay), .last_strength(last_strength), .last_shape(last_shape),
    .last_residual(last_residual));

  // WAKE
  // On idle exit the receiver and the drivers come back at once. The buffer, the aligner and the
  // marker burst wait WAKE_WORDS word clocks for the front-end and the clock receiver to settle,
  // and every end counts the same wait, so ends that leave idle together each send their marker
  // while the other hunts.
  logic [WAKE_BITS - 1:0] wake_count;
  logic waking;
  assign waking = wake_count != 0;

  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) wake_count <= '0;
    else if (idle) wake_count <= WAKE_BITS'(WAKE_WORDS);
    else if (waking) wake_count <= wake_count - 1'b1;

  // MODES
  logic data_on, receiver_on;
  logic [1:0] drive;
  assign data_on = !in_turn && !idle && !waking && park == DRIVE_DATA;
  assign receiver_on = in_turn || !idle;

  always_comb
    if (in_turn) drive = driving ? DRIVE_DATA : PARK_MID;
    else if (idle) drive = PARK_LOW;
    else drive = park;

  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) begin
      {mode1, mode0} <= PARK_LOW;
      fe_en <= 1'b1;
      ck_en <= 1'b1;
      rep_en <= 1'b1;
    end else begin
      {mode1, mode0} <= drive;
      fe_en <= receiver_on;
      ck_en <= receiver_on;
      rep_en <= in_turn ? seq_rep_en : 1'b1;
    end

  // TRANSMIT
  logic [15:0] line_word;
  logic [1:0] pattern;
  logic data_started;
  assign pattern = (in_turn && driving) ? seq_pattern : (data_on ? SEND_DATA : SEND_ZEROS);

  tx_source transmit (
    .clk(ckw), .reset(word_reset), .pattern(pattern), .half(half), .host(host), .seed(seed),
    .tx_data(tx_data), .tx_valid(tx_valid), .tx_ready(tx_ready), .data_started(data_started),
    .line_word(line_word));

  tx_serialise serialise (.ck200(ck200_tx), .reset(tx_reset), .mid(mid), .line_word(line_word),
                          .txd(txd));

  // RECEIVE
  logic hold_tx, clear_tx, buffer_running, buffer_flag_tx, byte_valid;
  logic [7:0] buffered;
  logic [15:0] raw;
  logic raw_valid, running, buffer_flag, was_running;

  always_ff @(posedge ck200_tx or posedge tx_reset)
    if (tx_reset) {hold_tx, clear_tx, running, buffer_flag} <= 4'b1000;
    else if (mid) {hold_tx, clear_tx, running, buffer_flag} <=
        {!ck_en || waking, clear, buffer_running, buffer_flag_tx};

  elastic_buffer buffer (
    .ck_rx(ck200_rx), .ck_tx(ck200_tx), .reset(tx_reset), .hold(hold_tx), .clear(clear_tx),
    .rxd(rxd), .byte_out(buffered), .byte_valid(byte_valid), .running(buffer_running),
    .flag(buffer_flag_tx));

  rx_pair pair (.ck200(ck200_tx), .reset(tx_reset), .mid(mid), .byte_in(buffered),
                .byte_valid(byte_valid), .raw(raw), .raw_valid(raw_valid));

  logic restarted, restart_rx;
  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) was_running <= 1'b0;
    else was_running <= running;
  assign restarted = running && !was_running;
  assign restart_rx = restarted || !running || data_started;

  logic aligned, word_valid, prbs_locked, prbs_lost, rx_drop;
  logic [3:0] slip;
  logic [15:0] word;

  word_align align (
    .clk(ckw), .reset(word_reset), .restart(restart_rx), .half(half), .raw(raw),
    .raw_valid(raw_valid), .aligned(aligned), .slip(slip), .word(word), .word_valid(word_valid));

  prbs_check check (
    .clk(ckw), .reset(word_reset), .enable(data_on && !host && aligned),
    .clear(clear || restart_rx), .word(word), .word_valid(word_valid), .locked(prbs_locked),
    .errors(errors), .lost(prbs_lost));

  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) begin
      rx_data <= '0;
      rx_valid <= 1'b0;
      rx_drop <= 1'b0;
    end else begin
      rx_valid <= word_valid && host && data_on;
      if (word_valid) rx_data <= word;
      if (clear) rx_drop <= 1'b0;
      else if (rx_valid && !rx_ready) rx_drop <= 1'b1;
    end

  // CALIBRATION
  // The raw word is loaded half a word period before the word clock reads it, which is too
  // short for the own-bit search and the threshold sums at the slow corner. Both take it a
  // word later from a register of their own.
  logic [15:0] raw_late;
  logic raw_late_valid;
  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) {raw_late, raw_late_valid} <= '0;
    else {raw_late, raw_late_valid} <= {raw, raw_valid};

  logic measure, measure_shape, measure_busy, measure_timeout;
  logic learn, learn_busy, learn_ok;
  logic [4:0] sweep_code;
  logic [9:0] sum_e, sum_o;
  logic [79:0] sums;
  logic e_leads;
  logic [23:0] own;

  own_align own_bits (
    .clk(ckw), .reset(word_reset), .own_word(line_word), .raw(raw_late),
    .raw_valid(raw_late_valid), .learn(learn), .busy(learn_busy), .ok(learn_ok),
    .delay(own_delay), .own(own));

  cal_measure thresholds (
    .clk(ckw), .reset(word_reset), .start(measure), .shape(measure_shape),
    .raw(raw_late), .raw_valid(raw_late_valid), .own(own), .busy(measure_busy),
    .timeout(measure_timeout),
    .code(sweep_code), .sum_e(sum_e), .sum_o(sum_o), .sums(sums), .e_leads(e_leads));

  cal_sequencer sequencer (
    .clk(ckw), .reset(word_reset), .start(start), .partner(partner), .end_turn(end_turn),
    .relearn(restarted), .trim_held(trim_reg), .shp_held(shp_reg), .drv_z(drv_z), .measure(measure),
    .measure_shape(measure_shape), .measure_busy(measure_busy),
    .measure_timeout(measure_timeout), .sum_e(sum_e), .sum_o(sum_o), .sums(sums), .e_leads(e_leads),
    .learn(learn), .learn_busy(learn_busy), .learn_ok(learn_ok), .in_turn(in_turn),
    .driving(driving), .pattern(seq_pattern), .rep_en(seq_rep_en),
    .trim_write(seq_trim_write), .trim(seq_trim), .shp_write(seq_shp_write), .shp(seq_shp),
    .os_write(seq_os_write), .os_e(seq_os_e), .os_o(seq_os_o), .busy(busy), .done(done),
    .echo_timeout(echo_timeout), .offset_timeout(offset_timeout),
    .last_strength(last_strength), .last_shape(last_shape), .last_residual(last_residual));

  assign trim = trim_reg;
  assign shp = shp_reg;

  // the offset DACs take the sweep's code while a threshold is measured
  always_ff @(posedge ckw or posedge word_reset)
    if (word_reset) {os_e, os_o} <= {5'd16, 5'd16};
    else {os_e, os_o} <= measure_busy ? {sweep_code, sweep_code} : {os_e_reg, os_o_reg};

  // STATUS
  assign status = {slip, waking, running, rx_drop, prbs_lost, prbs_locked, in_turn, busy, aligned,
                   buffer_flag, offset_timeout, echo_timeout, done};

endmodule
