set cell adc_core
set layout $cell.gds
set output $cell.lef
set options {-hide}

if {![file exists $layout]} {
    puts stderr "lef: no $layout in [pwd], which make layout draws"
    exit 1
}

# READ
gds read $layout
load $cell

# WRITE
# Magic's LEF names no command, so the line that does goes first.
lef write $output {*}$options
set handle [open $output r]
set body [read $handle]
close $handle
set handle [open $output w]
puts $handle "# made in Magic by make lef: gds read $layout; load $cell; lef write $output $options"
puts -nonewline $handle $body
close $handle
quit -noprompt
