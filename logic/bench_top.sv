module bench_top (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          lane_clk_common,
  input  logic [15:0]   lane_select,
  input  logic          lane_clk_0,
  input  logic          lane_clk_1,
  input  logic          lane_clk_2,
  input  logic          lane_clk_3,
  input  logic          lane_clk_4,
  input  logic          lane_clk_5,
  input  logic          lane_clk_6,
  input  logic          lane_clk_7,
  input  logic          lane_clk_8,
  input  logic          lane_clk_9,
  input  logic          lane_clk_10,
  input  logic          lane_clk_11,
  input  logic          lane_clk_12,
  input  logic          lane_clk_13,
  input  logic          lane_clk_14,
  input  logic          lane_clk_15,
  input  logic [1023:0] batch_words,
  input  logic          batch_toggle,
  input  logic [3:0]    bus_lane,
  input  logic [3:0]    bus_address,
  input  logic          bus_write,
  input  logic [15:0]   bus_write_data,
  output logic [15:0]   bus_read_data,
  output logic [111:0]  delay_gray,
  output logic [79:0]   h1_code,
  output logic [47:0]   ref_code,
  output logic [383:0]  trim_codes,
  output logic [15:0]   cal,
  output logic [15:0]   force_en,
  output logic [15:0]   force_val,
  output logic [255:0]  tx_word,
  output logic [15:0]   done,
  output logic [15:0]   fail,
  output logic [1023:0] lane_codes
);

  // a lane takes its own clock port where selected, so that it can have its own phase or stop alone
  logic [15:0] lane_own, lane_clk;

  assign lane_own = {lane_clk_15, lane_clk_14, lane_clk_13, lane_clk_12, lane_clk_11, lane_clk_10,
                    lane_clk_9, lane_clk_8, lane_clk_7, lane_clk_6, lane_clk_5, lane_clk_4,
                    lane_clk_3, lane_clk_2, lane_clk_1, lane_clk_0};

  assign lane_clk = (lane_own & lane_select) | ({16{lane_clk_common}} & ~lane_select);

  // the host hands over eight words of decisions at once and toggles batch_toggle. The batch is
  // taken at the next rising edge of clk and steps one word on each edge, so each word is held 5 ns.
  logic [1023:0] words;
  logic [2:0]    word;
  logic          taken;
  logic [127:0]  dout;

  always @(posedge clk or negedge clk) begin
    if (clk && batch_toggle != taken) begin
      words <= batch_words;
      word  <= 3'd0;
      taken <= batch_toggle;
    end else if (word != 3'd7) begin
      word <= word + 3'd1;
    end
  end

  assign dout = words[word * 128 +: 128];

  // each lane's codes in a 64-bit word of its own, so that the host reads them all at once
  for (genvar lane = 0; lane < 16; lane++) begin : codes_word
    assign lane_codes[64 * lane +: 64] = {13'd0, force_val[lane], force_en[lane], cal[lane],
                                         trim_codes[24 * lane +: 24], 5'd0, ref_code[3 * lane +: 3],
                                         3'd0, h1_code[5 * lane +: 5], 1'd0, delay_gray[7 * lane +: 7]};
  end

  rx_logic logic_top (
    .clk            (clk),
    .rst_n          (rst_n),
    .lane_clk       (lane_clk),
    .dout           (dout),
    .bus_lane       (bus_lane),
    .bus_address    (bus_address),
    .bus_write      (bus_write),
    .bus_write_data (bus_write_data),
    .bus_read_data  (bus_read_data),
    .delay_gray     (delay_gray),
    .h1_code        (h1_code),
    .ref_code       (ref_code),
    .trim_codes     (trim_codes),
    .cal            (cal),
    .force_en       (force_en),
    .force_val      (force_val),
    .tx_word        (tx_word),
    .done           (done),
    .fail           (fail)
  );

endmodule
