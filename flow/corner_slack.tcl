# Worst setup and hold slack of each corner, in ns, beside the flow's worst over both
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $min_max] * 1e9}]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts "worst $check slack at $corner: [format %.4f $slack] ns"
  }
}
