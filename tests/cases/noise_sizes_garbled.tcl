# Noise sizes with a unit left in a value
set noise_sizes {
    dco_white_dbc_1mhz     -95dBc
    dco_flicker_corner_hz  1e6
    input_white_ps         0.3
    sigma_delta_ps         0.1
    sigma_dt_ps            2.5
}
