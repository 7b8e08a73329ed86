# Deliberate test bugs

Every file here is a DELIBERATE TEST BUG: a script that writes a damaged COPY of a GDS, CDL or LEF
for a test that must see a gate fail (or, for the "just inside" variants, pass). None of them is
used by the product code; each takes an input path and writes a new output path.
