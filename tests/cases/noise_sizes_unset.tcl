# A noise sizes file that sets the wrong variable
set noise_size {dco_white_dbc_1mhz -95}
