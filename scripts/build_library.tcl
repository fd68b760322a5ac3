# Library layouts and schematics, fed to batch Magic on standard input by make

set steps {
    {lineslice gen inv}
    {lineslice gen tap_end}
    {lineslice gen clkdrv3}
    {lineslice gen dom_or -fanin 4 -keeper K3}
    {lineslice gen doe_nor -fanin 4 -keeper K3}
    {lineslice array inv_1 -bits 3}
    {lineslice array tap_end -bits 3}
    {lineslice row row_tap_inv tap_end inv_1 inv_1 tap_end}
    {lineslice array clkdrv3 -bits 3}
    {lineslice row row_tap_clkdrv3 tap_end clkdrv3 inv_1 tap_end}
    {lineslice array row_tap_inv -bits 3}
    {lineslice array dom_or4_k3 -bits 3}
    {lineslice row row_tap_dom tap_end dom_or4_k3 inv_1 tap_end}
    {lineslice array doe_nor4_k3 -bits 3}
    {lineslice chain -style dom -fanin 4 -stages 10 -phases 3}
    {lineslice chain -style doe -fanin 4 -stages 10 -phases 3}
    {lineslice chain -style doe -fanin 4 -stages 16 -phases 3}
}
foreach step $steps {
    puts "build: $step"
    if {[catch {uplevel #0 $step} message]} {
        puts stderr $message
        exit 1
    }
}
puts "build: done"
exit 0
