#!/usr/bin/env tclsh
# Turns an SVG print of an xschem schematic into a small PNG: schematic_png.tcl SVG PNG

# ImageMagick's own SVG reader ignores style classes and stops on a large sheet with them, so
# every class="lN" of xschem's print is replaced by its style before the conversion.

if {$argc != 2} {
    puts stderr "usage: schematic_png.tcl SVG PNG"
    exit 2
}
lassign $argv svg_path png_path

set handle [open $svg_path]
set svg [read $handle]
close $handle

# Layer styles
set styles [dict create]
foreach {-> layer body} [regexp -all -inline {\.(l[0-9]+)\{([^\}]*)\}} $svg] {
    dict set styles $layer [string trim [regsub -all {\s+} $body " "]]
}
if {[dict size $styles] == 0} {
    puts stderr "$svg_path: no layer styles, not an xschem print"
    exit 1
}

# Inline them, merging with a style the element already has
set out ""
set start 0
foreach range [regexp -all -indices -inline {<[a-z]+ [^>]*>} $svg] {
    lassign $range first last
    append out [string range $svg $start [expr {$first - 1}]]
    set tag [string range $svg $first $last]
    if {[regexp {class="(l[0-9]+)"} $tag -> layer]} {
        set style [dict get $styles $layer]
        regsub { ?class="l[0-9]+"} $tag "" tag
        if {[regexp {style="([^"]*)"} $tag -> own]} {
            regsub {style="[^"]*"} $tag "style=\"$style $own\"" tag
        } else {
            regsub { } $tag " style=\"$style\" " tag
        }
    }
    append out $tag
    set start [expr {$last + 1}]
}
append out [string range $svg $start end]
regsub {<style type="text/css">.*?</style>} $out "" out

set plain [file rootname $svg_path].inline.svg
set handle [open $plain w]
puts -nonewline $handle $out
close $handle

# White background, trimmed, and a 64-colour palette to keep the file small
set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
exec convert -font $font -density 96 $plain -background white -flatten -trim \
    -bordercolor white -border 20 -colors 64 -strip PNG8:$png_path
file delete $plain
