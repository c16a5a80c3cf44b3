// d_cosim wrapper: vlnggen reorders separate ports, so the model sees one vector each way.
module sar_ctrl_cosim (
    input  logic [12:0] in_bus,
    output logic [12:0] out_bus
);

  sar_ctrl core (
      .clk      (in_bus[0]),
      .ready    (in_bus[1]),
      .cmp      (in_bus[2]),
      .por_n    (in_bus[3]),
      .talarm   (in_bus[4]),
      .load     (in_bus[5]),
      .code_in  (in_bus[11:6]),
      .half_in  (in_bus[12]),
      .d        (out_bus[5:0]),
      .dh       (out_bus[6]),
      .swap     (out_bus[7]),
      .cmp_en   (out_bus[8]),
      .done     (out_bus[9]),
      .rep_en   (out_bus[10]),
      .busy     (out_bus[11]),
      .range_err(out_bus[12])
  );

endmodule
