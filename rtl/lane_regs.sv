// Host register file of the lane in the word clock domain.
module lane_regs (
  input  logic        clk,
  input  logic        reset,
  input  logic [6:0]  lane_seed,    // the seed until the host writes one
  input  logic [3:0]  addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] wdata,        // the widest register takes bits 6:0
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        we,
  output logic [15:0] rdata,
  // controls
  output logic        start,
  output logic        partner,
  output logic        end_turn,
  output logic        clear,
  output logic        half,
  output logic        idle,
  output logic [1:0]  park,
  output logic        host,
  output logic [6:0]  seed,
  output logic [3:0]  drv_z,
  output logic [4:0]  trim,
  output logic [2:0]  shp,
  output logic [4:0]  os_e,
  output logic [4:0]  os_o,
  output logic [6:0]  dly,
  // calibration results
  input  logic        cal_owns_codes,
  input  logic        trim_write,
  input  logic [4:0]  trim_found,
  input  logic        shp_write,
  input  logic [2:0]  shp_found,
  input  logic        os_write,
  input  logic [4:0]  os_e_found,
  input  logic [4:0]  os_o_found,
  // status
  input  logic [15:0] status,
  input  logic [15:0] errors,
  input  logic [7:0]  own_delay,
  input  logic [15:0] last_strength,
  input  logic [15:0] last_shape,
  input  logic [15:0] last_residual
);

  localparam logic [3:0] CONTROL = 4'h0, MODE = 4'h1, DRV_Z = 4'h2, TRIM = 4'h3, SHP = 4'h4,
                         OS_E = 4'h5, OS_O = 4'h6, DLY = 4'h7, STATUS = 4'h8, ERRORS = 4'h9,
                         SEED = 4'hA, DELAY = 4'hB, STRENGTH = 4'hC, SHAPE = 4'hD,
                         RESIDUAL = 4'hE;

  logic host_codes;
  assign host_codes = we && !cal_owns_codes;

  // The strap is not loaded by the asynchronous reset: the register holds only a host's seed,
  // and the strap stands in until one is written.
  logic seed_written;
  logic [6:0] host_seed;
  assign seed = seed_written ? host_seed : lane_seed;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      {start, end_turn, clear} <= '0;
      partner <= 1'b0;
      half <= 1'b0;
      idle <= 1'b0;
      park <= 2'b01;
      host <= 1'b0;
      seed_written <= 1'b0;
      host_seed <= '0;
      drv_z <= 4'd8;
      trim <= 5'd16;
      shp <= 3'd2;
      os_e <= 5'd16;
      os_o <= 5'd16;
      dly <= 7'd64;
    end else begin
      start <= we && addr == CONTROL && wdata[0];
      end_turn <= we && addr == CONTROL && wdata[2];
      clear <= we && addr == CONTROL && wdata[3];
      if (we && addr == CONTROL && wdata[0]) partner <= wdata[1];
      if (we && addr == MODE) {host, park, idle, half} <= wdata[4:0];
      if (we && addr == SEED) {seed_written, host_seed} <= {1'b1, wdata[6:0]};
      if (we && addr == DRV_Z) drv_z <= wdata[3:0];
      if (we && addr == DLY) dly <= wdata[6:0];

      if (trim_write) trim <= trim_found;
      else if (host_codes && addr == TRIM) trim <= wdata[4:0];
      if (shp_write) shp <= shp_found;
      else if (host_codes && addr == SHP) shp <= wdata[2:0];
      if (os_write) {os_e, os_o} <= {os_e_found, os_o_found};
      else if (host_codes && addr == OS_E) os_e <= wdata[4:0];
      else if (host_codes && addr == OS_O) os_o <= wdata[4:0];
    end

  always_comb
    case (addr)
      CONTROL: rdata = {14'd0, partner, 1'b0};
      MODE: rdata = {11'd0, host, park, idle, half};
      DRV_Z: rdata = {12'd0, drv_z};
      TRIM: rdata = {11'd0, trim};
      SHP: rdata = {13'd0, shp};
      OS_E: rdata = {11'd0, os_e};
      OS_O: rdata = {11'd0, os_o};
      DLY: rdata = {9'd0, dly};
      STATUS: rdata = status;
      ERRORS: rdata = errors;
      SEED: rdata = {9'd0, seed};
      DELAY: rdata = {8'd0, own_delay};
      STRENGTH: rdata = last_strength;
      SHAPE: rdata = last_shape;
      RESIDUAL: rdata = last_residual;
      default: rdata = 16'd0;
    endcase

endmodule
