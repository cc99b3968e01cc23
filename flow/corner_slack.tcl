# Worst slack at each corner

# Record each corner's setup and hold slack among the flow's own metrics, because
# the stock report gives only the worse of the two.
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts "worst slack at $corner: setup $setup, hold $hold"
}
