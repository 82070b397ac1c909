# Noise sizes of a -95 dBc/Hz ring with a 1 MHz flicker corner
set noise_sizes {
    dco_white_dbc_1mhz     -95
    dco_flicker_corner_hz  1e6
    input_white_ps         0.3
    sigma_delta_ps         0.1
    sigma_dt_ps            2.5
}
