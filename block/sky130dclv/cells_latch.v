// the library has no latch with an active-low gate yet, so only $_DLATCH_P_ maps
module $_DLATCH_P_(input E, input D, output Q);
    sky130_dc_sc_lv__dlxtp_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(E),
        .Q(Q)
        );
endmodule
