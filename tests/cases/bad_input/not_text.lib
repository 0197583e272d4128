library (x) {
ÿþ }
