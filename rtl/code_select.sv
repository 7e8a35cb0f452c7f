// The code's path through the filter is kept as its own block in synthesis, so that
// mapping shortens it from the code as if the choices were ready, as they are.
(* keep_hierarchy *)
module code_select #(
    parameter int COUNTS = 13,
    parameter int WIDTH = 38
) (
    input  logic [11:0]                   code,
    input  logic [COUNTS-1:0][WIDTH-1:0]  choices,
    output logic [WIDTH-1:0]              chosen,
    output logic [11:0]                   at_least
);

    // ones in the code, as a thermometer
    // A sorting network of AND and OR pairs (Batcher's odd-even merge on 16 places, four of
    // them held at zero) moves the ones of the code to the top, so that at_least[j] is set
    // when j + 1 or more bits are set. It is shallower than an adder tree for the count, and
    // the code arrives late in the REF cycle.
    always_comb begin
        logic [15:0] sorted;
        logic low;
        int span, distance;

        sorted = {4'b0, code};
        for (int stage = 0; stage < 4; stage++)
            for (int step = 0; step < 4; step++)
                if (step <= stage) begin
                    span = 1 << stage;
                    distance = 1 << (stage - step);
                    for (int i = 0; i < 16; i++)
                        if (i + distance < 16 && i >= distance % span
                            && (i - distance % span) % (2 * distance) < distance
                            && i / (2 * span) == (i + distance) / (2 * span)) begin
                            low = sorted[i] & sorted[i+distance];
                            sorted[i+distance] = sorted[i] | sorted[i+distance];
                            sorted[i] = low;
                        end
                end
        for (int j = 0; j < 12; j++)
            at_least[j] = sorted[15-j];
    end

    // result of the count, by a tree of two-way selects on the thermometer
    // Each select takes its right branch when the count reaches the first count of that
    // branch, so every place of the thermometer drives one select a result bit.
    always_comb begin
        logic [COUNTS-1:0][WIDTH-1:0] node;
        int nodes;

        node = choices;
        nodes = COUNTS;
        for (int depth = 0; depth < 4; depth++) begin
            for (int i = 0; i < 7; i++)
                if (2 * i + 1 < nodes)
                    node[i] = at_least[((2 * i + 1) << depth) - 1] ? node[2*i+1] : node[2*i];
                else if (2 * i < nodes)
                    node[i] = node[2*i];
            nodes = (nodes + 1) / 2;
        end
        chosen = node[0];
    end

endmodule
