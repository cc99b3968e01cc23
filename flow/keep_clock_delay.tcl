# Keep the registers' clock delay
# The delay cells are buffers to the repair steps, which would remove them.
set_dont_touch [get_cells {clock_delay_first clock_delay_second clock_delay_third}]
