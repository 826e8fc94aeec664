#!/usr/bin/env bash
set -eu
sch=${1:?usage: scripts/schematic_png.sh SCH PNG [WIDTH]}
png=${2:?usage: scripts/schematic_png.sh SCH PNG [WIDTH]}
width=${3:-1600}
: "${PDK_ROOT:?PDK_ROOT is not set}"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/home/.xschem"

# xschem's zoom leaves texts out of the box, so the box is taken from the file: wires, instances
# with room for their labels, texts at about 25 units a character for each unit of size
read -r x1 y1 x2 y2 < <(awk '
  function box(x, y) { if (n++ == 0) { a = x; b = y; c = x; d = y }
    if (x < a) a = x; if (y < b) b = y; if (x > c) c = x; if (y > d) d = y }
  /^N / { box($2, $3); box($4, $5) }
  /^C / { split(substr($0, index($0, "} ") + 2), p, " "); box(p[1] - 80, p[2] - 50); box(p[1] + 120, p[2] + 50) }
  /^T / { t = substr($0, 4, index($0, "} ") - 4); split(substr($0, index($0, "} ") + 2), p, " ")
          box(p[1], p[2]); box(p[1] + length(t) * 25 * p[5], p[2] + 50 * p[6]) }
  END { printf "%d %d %d %d\n", a - 40, b - 40, c + 40, d + 40 }' "$sch")
height=$(( width * (y2 - y1) / (x2 - x1) ))

HOME=$tmp/home xschem -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl "set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$(cd "$(dirname "$sch")" && pwd)" \
  --command "xschem print svg $tmp/out.svg $width $height $x1 $y1 $x2 $y2; exit" "$sch" > /dev/null 2>&1
test -s "$tmp/out.svg" || { echo "xschem wrote no svg for $sch"; exit 1; }

# ImageMagick's own SVG reader fails on many uses of one style class ("nested too deeply"), draws
# fills but no strokes, and knows no Sans-Serif. So the classes are written out on each element,
# outlines become one path a segment (drawn as wires are), arcs their chords, open circles rings,
# and a palette keeps the file small.
perl -0777 -pe '
  sub segments {
    my ($class, $d) = @_;
    my @p = split /L/, $d;
    return join "", map { "<path class=\"$class\" d=\"M$p[$_ - 1]L$p[$_]\"/>\n" } 1 .. $#p;
  }
  s{<path class="(l\d+)" style="fill:none;" d="M([-\d. L]+)"/>}{segments($1, $2)}ge;
  s{<path class="(l\d+)" style="fill:none;" d="M([-\d.]+ [-\d.]+) ?A[-\d.]+ [-\d.]+ [-\d.]+ [01] [01] ([-\d.]+ [-\d.]+)"/>}
   {<path class="$1" d="M$2L$3"/>}g;
  s{<circle class="(l\d+)" cx="([-\d.]+)" cy="([-\d.]+)" r="([\d.]+)" style="fill:none;" />}
   {"<circle class=\"$1\" cx=\"$2\" cy=\"$3\" r=\"$4\"/><circle fill=\"white\" cx=\"$2\" cy=\"$3\" r=\"" . 0.7 * $4 . "\"/>"}ge;
  my %style;
  while (/\.(l\d+)\{([^}]*)\}/g) {
    my ($class, $body, $attrs) = ($1, $2, "");
    $attrs .= " $1=\"$2\"" while $body =~ /([a-z-]+):\s*([^;]+);/g;
    $style{$class} = $attrs;
  }
  s/class="(l\d+)"/$style{$1}/g;
  s/font-family: Sans-Serif/font-family: DejaVu Sans/' "$tmp/out.svg" > "$tmp/in.svg"
convert -font DejaVu-Sans -background white "$tmp/in.svg" -flatten -colors 64 "PNG8:$png"
