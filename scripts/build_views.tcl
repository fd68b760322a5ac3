# Views of the library cells after char, fed to batch Magic by make

set steps {
    {lineslice views inv_1}
    {lineslice views tap_end}
    {lineslice views inv_1_x3}
    {lineslice views tap_end_x3}
    {lineslice views row_tap_inv}
    {lineslice views row_tap_inv_x3}
    {lineslice views clkdrv3}
    {lineslice views clkdrv3_x3}
    {lineslice views row_tap_clkdrv3}
    {lineslice views dom_or4_k3}
    {lineslice views dom_or4_k3_x3}
    {lineslice views row_tap_dom}
    {lineslice views doe_nor4_k3}
    {lineslice views doe_nor4_k3_x3}
    {lineslice views chain_dom4_k3}
    {lineslice views chain_doe4_k3}
    {lineslice views chain_doe4_k3_s16}
}
foreach step $steps {
    puts "views: $step"
    if {[catch {uplevel #0 $step} message]} {
        puts stderr $message
        exit 1
    }
}
puts "views: done"
exit 0
