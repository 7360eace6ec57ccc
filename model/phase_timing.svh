    // phase timing of the transistor benches, every edge on a whole ps, so that both simulators
    // see the same instants
    localparam longint PERIOD_PS = 8333330;
    localparam longint HALF_PS   = PERIOD_PS / 2;
    localparam longint CLK_RISE  = 20000;
    localparam longint CLK_FALL  = HALF_PS - 31000;
    localparam longint PH1_RISE  = 50500;
    localparam longint PH1_FALL  = HALF_PS - 50500;
    localparam longint PH1E_FALL = PH1_FALL - 40000;
    localparam longint PH2_RISE  = HALF_PS + 50500;
    localparam longint PH2_FALL  = PERIOD_PS - 50500;
    localparam longint PH2E_FALL = PH2_FALL - 40000;
    localparam real    PERIOD_NS = PERIOD_PS / 1000.0;
