// d_cosim wrapper: vlnggen reorders separate ports, so the model sees one vector each way.
module sar_ctrl_cosim (
    input  logic [2:0]  in_bus,
    output logic [9:0]  out_bus
);

  sar_ctrl core (
      .clk   (in_bus[0]),
      .ready (in_bus[1]),
      .cmp   (in_bus[2]),
      .d     (out_bus[5:0]),
      .dh    (out_bus[6]),
      .swap  (out_bus[7]),
      .cmp_en(out_bus[8]),
      .done  (out_bus[9])
  );

endmodule
