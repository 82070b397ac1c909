# Noise sizes without the flicker corner
set noise_sizes {
    dco_white_dbc_1mhz     -95
    input_white_ps         0.3
    sigma_delta_ps         0.1
    sigma_dt_ps            2.5
}
