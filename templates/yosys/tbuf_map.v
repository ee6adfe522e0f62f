// riage: techmap of Yosys's three-state buffer $_TBUF_ (Y = E ? A : 1'bz,
// from `tribuf` + `techmap`) onto the library's three-state buffer cell,
// one instance per $_TBUF_. The cell's enable pin gets E when the cell
// drives its output while that pin is high, ~E when it drives while the
// pin is low (e.g. TE_B of sky130_fd_sc_hd__ebufn_4); the inverter of ~E
// is mapped by ABC afterwards.
// Placeholders: TBUF_CELL (the library's full cell name), DATA_PIN,
// ENABLE_PIN, OUT_PIN (its pins), ENABLE (`E` or `~E`); all Verilog
// identifiers or expressions.
(* techmap_celltype = "$_TBUF_" *)
module _riage_tbuf_map (A, E, Y);
    input  A, E;
    output Y;
    {{TBUF_CELL}} tbuf (.{{DATA_PIN}}(A), .{{ENABLE_PIN}}({{ENABLE}}), .{{OUT_PIN}}(Y));
endmodule
