// Table entries calibrated on the transistor ring

    // The model bench gives the range, band and code at which the measured
    // transistor curves put N x 50 MHz, so that a model curve that differs
    // from them shows in the step. The logic bench computes its entries from
    // the model itself.
    int  table_range [12:20];
    int  table_band  [12:20];
    int  table_code  [12:20];
    bit  table_given [12:20];

    int  read_range, read_band, read_code;

    initial
        for (int n = 12; n <= 20; n++) begin
            table_given[n] = $value$plusargs($sformatf("table_range_%0d=%%d", n), read_range)
                             && $value$plusargs($sformatf("table_band_%0d=%%d", n), read_band)
                             && $value$plusargs($sformatf("table_code_%0d=%%d", n), read_code);
            table_range[n] = read_range;
            table_band[n]  = read_band;
            table_code[n]  = read_code;
        end

    // N whose entry was given for a target frequency, or 0
    function automatic int given_n(input real f_mhz);
        given_n = 0;
        for (int n = 12; n <= 20; n++)
            if (table_given[n] && f_mhz == n * FREF_MHZ)
                given_n = n;
    endfunction
