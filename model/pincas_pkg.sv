package pincas_pkg;

    localparam int TICKS = 16;
    localparam int COMPARATORS = 6;
    localparam int SEGMENTS = 3;

    // a tick's phases as the controller drives them
    typedef struct packed {
        logic p1e;
        logic p1;
        logic latch;
        logic rst;
        logic p2;
        logic p2e;
    } phases_t;

    function automatic phases_t phases_at(input int tick);
        phases_t ph;
        ph.p1e   = (tick >= 0) && (tick <= 5);
        ph.p1    = (tick >= 0) && (tick <= 6);
        ph.latch = (tick == 7);
        ph.p2    = (tick >= 8) && (tick <= 14);
        ph.p2e   = (tick >= 8) && (tick <= 13);
        ph.rst   = !ph.p2;
        return ph;
    endfunction

    // ones count, so a single bubble moves the code by one at most
    function automatic int code_of(input logic [COMPARATORS-1:0] cmp);
        int ones;
        ones = 0;
        for (int i = 0; i < COMPARATORS; i++) ones += int'(cmp[i]);
        return ones;
    endfunction

    // p-side level of segment j (1..3 on C2..C4): +1 to V_rp, 0 to V_CM, -1 to V_rn
    function automatic int level(input int code, input int j);
        if (code >= 7 - j) return 1;
        if (code <= j - 1) return -1;
        return 0;
    endfunction

    // differential threshold of comparator i, in units of V_rp - V_rn
    function automatic real threshold(input int i);
        return (2.0 * i - 5.0) / 8.0;
    endfunction

endpackage
