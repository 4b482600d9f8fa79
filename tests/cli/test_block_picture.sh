#!/usr/bin/env bash
# scripts/block/picture.py (the picture of the routed block, docs/block.png):
#   - tests/cases/block_picture/two_rects.txt, two rectangles on Metal2
#     (10/0) 20 um x 0.4 um, 9.2 um apart, written by hand in KLayout's
#     GDS2 text form and turned into a GDS here: a PNG of the requested
#     size (400 x 200 px; and 1600 x 800 px without --width/--height),
#     the middle of a rectangle in the kit's Metal2 fill colour (#ccccd9,
#     from sg13g2.lyp), the middle between them white, and a tEXt
#     "Comment" naming the generator (every chunk's CRC right)
#   - sizes just inside and just past the limits: --width 16 and 4000
#     pass, --width 15 and --height 4001 fail; 400 x 40 px leaves no room
#     for the die and fails
#   - a missing GDS, a file that is not a GDS, a GDS cut short, a GDS with
#     two top cells (two_tops.txt) or none (no_cell.txt), a missing or
#     garbled layer properties file and a missing output folder fail
#     (exit 1, one line naming the cause) and write no PNG
#   - the committed docs/block.png is a PNG of at most 1600 x 800 px and
#     under 300 kB whose tEXt "Comment" names its generator
# Prints one line per case and a last line "N passed, M failed".
# Needs python3 with the klayout module and the kit ($PDK_ROOT, default
# /opt/pdk); nothing is skipped.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/block_picture
PIC=$ROOT/scripts/block/picture.py
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
passed=0
failed=0
pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
finish() { echo "$passed passed, $failed failed"; [[ $failed -eq 0 ]]; exit $?; }

TMP=$(mktemp -d "${TMPDIR:-/tmp}/test_block_picture.XXXXXX") || { fail setup "no temporary folder"; finish; }
trap 'rm -rf "$TMP"' EXIT

# The hand-written cases in GDS form.
for c in two_rects two_tops no_cell; do
  python3 -c 'import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); ly.write(sys.argv[2])' "$CASES/$c.txt" "$TMP/$c.gds" 2>"$TMP/conv.err" \
    || { fail setup "cannot turn $c.txt into a GDS: $(head -1 "$TMP/conv.err")"; finish; }
done

# png_info FILE: "WIDTH HEIGHT BYTES" from the PNG's IHDR, or nothing.
png_info() {
  python3 -c 'import os, struct, sys
d = open(sys.argv[1], "rb").read(24)
if d[:8] == b"\x89PNG\r\n\x1a\n" and d[12:16] == b"IHDR":
    w, h = struct.unpack(">II", d[16:24]); print(w, h, os.path.getsize(sys.argv[1]))' "$1" 2>/dev/null
}
# png_comment FILE: the tEXt "Comment" of the PNG, if every chunk's CRC is right.
png_comment() {
  python3 -c 'import struct, sys, zlib
d = open(sys.argv[1], "rb").read(); i = 8; c = ""
while i < len(d):
    n = struct.unpack(">I", d[i:i + 4])[0]; body = d[i + 4:i + 8 + n]
    if zlib.crc32(body) & 0xFFFFFFFF != struct.unpack(">I", d[i + 8 + n:i + 12 + n])[0]:
        sys.exit("bad CRC in chunk %r" % body[:4])
    if body[:4] == b"tEXt" and body[4:12] == b"Comment\0":
        c = body[12:].decode("latin-1")
    i += 12 + n
print(c)' "$1" 2>&1
}
# pixel FILE X Y: the pixel's colour as #rrggbb.
pixel() {
  python3 -c 'import sys, klayout.lay as lay
p = lay.PixelBuffer.read_png(sys.argv[1]).pixel(int(sys.argv[2]), int(sys.argv[3]))
print("#%06x" % (p & 0xffffff))' "$@" 2>/dev/null
}

# good NAME WANT_W WANT_H ARGS...: must exit 0 and write a PNG of WANT_W x WANT_H.
good() {
  local name=$1 w=$2 h=$3
  shift 3
  rm -f "$TMP/out.png"
  python3 "$PIC" --out "$TMP/out.png" "$@" >"$TMP/out.log" 2>&1
  local rc=$? info
  info=$(png_info "$TMP/out.png")
  if [[ $rc -ne 0 ]]; then
    fail "$name" "exit $rc: $(tail -1 "$TMP/out.log")"
  elif [[ -z $info ]]; then
    fail "$name" "no PNG written"
  elif [[ ${info% *} != "$w $h" ]]; then
    fail "$name" "PNG of ${info% *} px, expected $w $h"
  else
    pass "$name"
    return 0
  fi
  return 1
}

# [BAD_ENV=VAR=VALUE] bad NAME WANT ARGS...: must exit 1 with one stderr
# line holding WANT, and no PNG.
bad() {
  local name=$1 want=$2
  shift 2
  rm -f "$TMP/out.png"
  env ${BAD_ENV:-} python3 "$PIC" "$@" >"$TMP/bad.out" 2>"$TMP/bad.err"
  local rc=$?
  if [[ $rc -ne 1 ]]; then
    fail "$name" "exit $rc, expected 1: $(tail -c 300 "$TMP/bad.err" | tr '\n' ' ')"
  elif [[ $(wc -l <"$TMP/bad.err") -ne 1 ]]; then
    fail "$name" "stderr is not one line: $(tail -c 300 "$TMP/bad.err" | tr '\n' ' ')"
  elif ! grep -qF -- "$want" "$TMP/bad.err"; then
    fail "$name" "stderr lacks '$want': $(cat "$TMP/bad.err")"
  elif [[ -e $TMP/out.png ]]; then
    fail "$name" "a PNG was written"
  else
    pass "$name"
  fi
}

# ---------------------------------------------------------------- pictures
if good "two rectangles on Metal2 give a PNG of 400 x 200 px" 400 200 \
  --gds "$TMP/two_rects.gds" --width 400 --height 200; then
  # The die (20 um x 10 um) fills 15.4 px/um, centred: the lower rectangle
  # (y 0 um to 0.4 um) spans rows 171 to 177, its middle is row 174.
  c=$(pixel "$TMP/out.png" 200 174)
  if [[ $c == "#ccccd9" ]]; then pass "the middle of a rectangle is the kit's Metal2 fill (#ccccd9)"
  else fail "the middle of a rectangle is the kit's Metal2 fill (#ccccd9)" "pixel (200, 174) is $c"; fi
  c=$(pixel "$TMP/out.png" 200 100)
  if [[ $c == "#ffffff" ]]; then pass "the middle between the rectangles is white"
  else fail "the middle between the rectangles is white" "pixel (200, 100) is $c"; fi
  want="generated by scripts/block/picture.py (make block-picture) from two_rects.gds; committed with its generator, never edited by hand"
  c=$(png_comment "$TMP/out.png")
  if [[ $c == "$want" ]]; then pass "the PNG names its generator in a tEXt Comment (CRCs right)"
  else fail "the PNG names its generator in a tEXt Comment (CRCs right)" "got '$c'"; fi
fi
good "without --width and --height the PNG is 1600 x 800 px" 1600 800 --gds "$TMP/two_rects.gds"
good "--width 16 (the least) passes" 16 200 --gds "$TMP/two_rects.gds" --width 16 --height 200
good "--width 4000 (the most) passes" 4000 100 --gds "$TMP/two_rects.gds" --width 4000 --height 100

# ---------------------------------------------------------------- refusals
bad "--width 15 fails" "--width 15 is out of 16 to 4000 pixels" --gds "$TMP/two_rects.gds" --out "$TMP/out.png" --width 15
bad "--height 4001 fails" "--height 4001 is out of 16 to 4000 pixels" --gds "$TMP/two_rects.gds" --out "$TMP/out.png" --height 4001
bad "400 x 40 px leaves no room for the die" "leaves no room for the die" --gds "$TMP/two_rects.gds" --out "$TMP/out.png" --width 400 --height 40
bad "a missing GDS fails" "missing GDS $TMP/none.gds" --gds "$TMP/none.gds" --out "$TMP/out.png"
echo "not a GDS" >"$TMP/text.gds"
bad "a file that is not a GDS fails" "is not a GDS file" --gds "$TMP/text.gds" --out "$TMP/out.png"
head -c 60 "$TMP/two_rects.gds" >"$TMP/cut.gds"
bad "a GDS cut short fails" "cannot read $TMP/cut.gds" --gds "$TMP/cut.gds" --out "$TMP/out.png"
bad "a GDS with two top cells fails" "has 2 top cells (top_a, top_b), expected one" --gds "$TMP/two_tops.gds" --out "$TMP/out.png"
bad "a GDS with no cell fails" "has 0 top cells (none), expected one" --gds "$TMP/no_cell.gds" --out "$TMP/out.png"
bad "a missing layer properties file fails" "missing layer properties file $TMP/none.lyp" \
  --gds "$TMP/two_rects.gds" --out "$TMP/out.png" --lyp "$TMP/none.lyp"
BAD_ENV="PDK_ROOT=$TMP/nokit" bad "a missing kit (PDK_ROOT without sg13g2.lyp) fails" \
  "missing layer properties file $TMP/nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" \
  --gds "$TMP/two_rects.gds" --out "$TMP/out.png"
echo "not XML" >"$TMP/garbled.lyp"
bad "a garbled layer properties file fails" "cannot read layer properties $TMP/garbled.lyp" \
  --gds "$TMP/two_rects.gds" --out "$TMP/out.png" --lyp "$TMP/garbled.lyp"
bad "a missing output folder fails" "no folder $TMP/nodir" --gds "$TMP/two_rects.gds" --out "$TMP/nodir/out.png"

# ---------------------------------------------------------------- the committed picture
name="docs/block.png is a PNG of at most 1600 x 800 px and under 300 kB, naming its generator"
read -r w h bytes <<<"$(png_info "$ROOT/docs/block.png")"
if [[ -z ${w:-} ]]; then
  fail "$name" "no PNG at docs/block.png"
elif ((w > 1600 || h > 800 || bytes >= 300000)); then
  fail "$name" "$w x $h px, $bytes bytes"
elif [[ $(png_comment "$ROOT/docs/block.png") != "generated by scripts/block/picture.py (make block-picture) from strips.gds; "* ]]; then
  fail "$name" "tEXt Comment '$(png_comment "$ROOT/docs/block.png")'"
else
  pass "$name"
fi

finish
