* ==============================================================================
* adc_channel.sp  input channel of the DC conversion benches
* ==============================================================================
* Expects vcm, x_first and x_second from the deck.

* ------------------------------------------------------------------------------
* Input channel
* ------------------------------------------------------------------------------
* The channel changes at the rising edge of RSTWIN that starts the second
* conversion. The first flop is armed by the first fall of RSTWIN, and the
* second takes its state at the next rise.
ASEL1 one  rstwin_n null null armed  null sel_dff
ASEL2 armed rstwin  null null second null sel_dff
AINV  rstwin rstwin_n inv
AONE  one high
.model sel_dff d_dff(ic=0)
.model inv     d_inverter
.model high    d_pullup
ASELA [second] [sel] step_bridge
.model step_bridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

BVINP vinp_s 0 V = {vcm} + 0.5 * ({x_first} + ({x_second} - {x_first}) * v(sel))
BVINN vinn_s 0 V = {vcm} - 0.5 * ({x_first} + ({x_second} - {x_first}) * v(sel))
RVINP vinp_s vinp 1k
RVINN vinn_s vinn 1k
