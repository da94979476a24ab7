// AND, inverter and buffer logic around one level-sensitive latch, for the mapping check
module mapping_case (
    input a,
    input b,
    input c,
    input enable,
    output both,
    output masked,
    output inverted,
    output copied,
    output held,
    output held_inverted
);
    reg state;

    assign both = a & b;
    assign masked = a & ~c;
    assign inverted = ~b;
    assign copied = c;

    always @(enable or both)
        if (enable)
            state = both;

    assign held = state;
    assign held_inverted = ~state;
endmodule
