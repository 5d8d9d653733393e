// Constants and word functions shared by the lane's logic.
package lane_pkg;

  // WORD MARKER
  // Every rotation of the marker differs from it in 8 of 16 bits, and every rotation of its
  // doubled form (half speed) in 10 of 32.
  localparam logic [15:0] MARKER = 16'hF2A4;
  localparam int MARKER_WORDS = 16;   // source words in each marker burst

  // WAKE
  // Word clocks from idle exit to the buffer's release and the marker burst. The front-end
  // settles slowest, 24 ns at ss_hot in the model's block runs; 80 ns leaves room for the
  // crossed corners, which no wake run covers.
  localparam int WAKE_WORDS = 8;
  localparam int WAKE_BITS = $clog2(WAKE_WORDS + 1);

  // DRIVER MODES
  localparam logic [1:0] DRIVE_DATA = 2'b00;
  localparam logic [1:0] PARK_LOW = 2'b01;
  localparam logic [1:0] PARK_MID = 2'b10;
  localparam logic [1:0] DRIVE_OFF = 2'b11;

  // TRANSMIT PATTERNS
  localparam logic [1:0] SEND_ZEROS = 2'd0;
  localparam logic [1:0] SEND_ONES = 2'd1;
  localparam logic [1:0] SEND_CAL = 2'd2;
  localparam logic [1:0] SEND_DATA = 2'd3;

  // REPLICA NODE LEVEL
  // shp[2] selects the large node capacitance on rep when the replica's scale, its enabled legs
  // over the driver's, is above 34 / 125 (0.272).
  localparam int REPLICA_LEGS = 29;           // replica legs at trim 0
  localparam int DRIVER_LEGS = 148;           // driver legs at drv_z 0
  localparam int DRIVER_LEGS_PER_CODE = 5;
  localparam int SCALE_NUMERATOR = 34;
  localparam int SCALE_DENOMINATOR = 125;

  function automatic logic large_node(input logic [4:0] trim, input logic [3:0] drv_z);
    logic [13:0] replica, driver;
    replica = (14'(trim) + 14'(REPLICA_LEGS)) * 14'(SCALE_DENOMINATOR);
    driver = (14'(drv_z) * 14'(DRIVER_LEGS_PER_CODE) + 14'(DRIVER_LEGS)) * 14'(SCALE_NUMERATOR);
    return replica > driver;
  endfunction

  // PRBS7 (x^7 + x^6 + 1), 16 steps; state bit 0 holds the newest bit
  function automatic logic [22:0] prbs7_word(input logic [6:0] state);
    logic [6:0] s;
    logic [15:0] bits;
    s = state;
    for (int i = 0; i < 16; i++) begin
      bits[i] = s[6] ^ s[5];
      s = {s[5:0], bits[i]};
    end
    return {s, bits};
  endfunction

  // each bit sent twice, bit 0 first
  function automatic logic [31:0] doubled(input logic [15:0] w);
    logic [31:0] d;
    for (int i = 0; i < 16; i++) begin
      d[2 * i] = w[i];
      d[2 * i + 1] = w[i];
    end
    return d;
  endfunction

  function automatic logic [15:0] undoubled(input logic [31:0] d);
    logic [15:0] w;
    for (int i = 0; i < 16; i++) w[i] = d[2 * i + 1];
    return w;
  endfunction

  function automatic logic [4:0] ones16(input logic [15:0] w);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++) n = n + 5'(w[i]);
    return n;
  endfunction

endpackage
