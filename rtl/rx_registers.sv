module rx_registers #(
  parameter int LANES = 16,
  parameter int WORDS_DEFAULT = 4
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  bus_lane,
  input  logic [3:0]  bus_address,
  input  logic        bus_write,
  input  logic [15:0] bus_write_data,
  output logic [15:0] bus_read_data,

  output logic [LANES-1:0]       start,
  output logic [LANES-1:0]       clear,
  output logic [LANES-1:0][7:0]  words_per_point,
  output logic [LANES-1:0]       trim_polarity,
  output logic [LANES-1:0]       track_enable,
  output logic [LANES-1:0]       override_on,
  output logic [LANES-1:0][6:0]  override_delay,
  output logic [LANES-1:0][4:0]  override_h1,
  output logic [LANES-1:0][2:0]  override_ref,
  output logic [LANES-1:0][23:0] override_trims,
  output logic [LANES-1:0]       override_cal,
  output logic [LANES-1:0]       override_force_en,
  output logic [LANES-1:0]       override_force_val,

  input  logic [LANES-1:0][6:0]  delay_code,
  input  logic [LANES-1:0][4:0]  h1_code,
  input  logic [LANES-1:0][2:0]  ref_code,
  input  logic [LANES-1:0][23:0] trim_codes,
  input  logic [LANES-1:0][6:0]  common_offset,
  input  logic [LANES-1:0][3:0]  state_code,
  input  logic [LANES-1:0]       done,
  input  logic [LANES-1:0]       fail,
  input  logic [LANES-1:0]       timeout,
  input  logic [LANES-1:0]       lock,
  input  logic [LANES-1:0][3:0]  cal_fail,
  input  logic [LANES-1:0]       clock_present,
  input  logic [LANES-1:0][3:0]  fifo_level,
  input  logic [LANES-1:0]       fifo_overflow,
  input  logic [LANES-1:0][15:0] window_errors,
  input  logic [LANES-1:0][15:0] word_count
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] FIFO = 4'd2;
  localparam logic [3:0] TRIM0 = 4'd3;
  localparam logic [3:0] TRIM1 = 4'd4;
  localparam logic [3:0] CODES0 = 4'd5;
  localparam logic [3:0] CODES1 = 4'd6;
  localparam logic [3:0] ERRORS = 4'd7;
  localparam logic [3:0] WORDS = 4'd8;

  // CTRL bit 7 is reserved, and lint skips names that hold unused
  logic reserved_unused;
  assign reserved_unused = bus_write_data[7];

  // writes
  for (genvar lane = 0; lane < LANES; lane++) begin : lane_registers
    logic selected;
    assign selected = bus_write && bus_lane == 4'(lane);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        start[lane] <= 1'b0;
        clear[lane] <= 1'b0;
        words_per_point[lane] <= 8'(WORDS_DEFAULT);
        override_delay[lane] <= 7'd64;
        override_h1[lane] <= '0;
        override_ref[lane] <= 3'd7;
        override_trims[lane] <= {4{6'd32}};
        trim_polarity[lane] <= 1'b0;
        track_enable[lane] <= 1'b1;
        override_on[lane] <= 1'b0;
        override_cal[lane] <= 1'b0;
        override_force_en[lane] <= 1'b0;
        override_force_val[lane] <= 1'b0;
      end else begin
        start[lane] <= selected && bus_address == CTRL && bus_write_data[0];
        clear[lane] <= selected && bus_address == CTRL;
        if (selected)
          case (bus_address)
            CTRL: begin
              override_on[lane] <= bus_write_data[1];
              override_force_en[lane] <= bus_write_data[2];
              override_force_val[lane] <= bus_write_data[3];
              override_cal[lane] <= bus_write_data[4];
              trim_polarity[lane] <= bus_write_data[5];
              track_enable[lane] <= bus_write_data[6];
              words_per_point[lane] <= bus_write_data[15:8];
            end
            TRIM0: override_trims[lane][11:0] <= {bus_write_data[13:8], bus_write_data[5:0]};
            TRIM1: override_trims[lane][23:12] <= {bus_write_data[13:8], bus_write_data[5:0]};
            CODES0: begin
              override_delay[lane] <= bus_write_data[6:0];
              override_h1[lane] <= bus_write_data[12:8];
              override_ref[lane] <= bus_write_data[15:13];
            end
            default: ;
          endcase
      end
  end

  logic [23:0] lane_trims;
  assign lane_trims = trim_codes[bus_lane];

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bus_read_data <= '0;
    else
      case (bus_address)
        CTRL: bus_read_data <= {words_per_point[bus_lane], 1'b0, track_enable[bus_lane], trim_polarity[bus_lane],
                                override_cal[bus_lane], override_force_val[bus_lane], override_force_en[bus_lane],
                                override_on[bus_lane], 1'b0};
        STATUS: bus_read_data <= {3'b000, cal_fail[bus_lane], clock_present[bus_lane], lock[bus_lane],
                                  timeout[bus_lane], fail[bus_lane], done[bus_lane], state_code[bus_lane]};
        FIFO: bus_read_data <= {11'd0, fifo_overflow[bus_lane], fifo_level[bus_lane]};
        TRIM0: bus_read_data <= {2'b00, lane_trims[11:6], 2'b00, lane_trims[5:0]};
        TRIM1: bus_read_data <= {2'b00, lane_trims[23:18], 2'b00, lane_trims[17:12]};
        CODES0: bus_read_data <= {ref_code[bus_lane], h1_code[bus_lane], 1'b0, delay_code[bus_lane]};
        CODES1: bus_read_data <= {9'd0, common_offset[bus_lane]};
        ERRORS: bus_read_data <= window_errors[bus_lane];
        WORDS: bus_read_data <= word_count[bus_lane];
        default: bus_read_data <= '0;
      endcase

endmodule
