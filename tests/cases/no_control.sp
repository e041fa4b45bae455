* A bench deck with no control section
Vfb vfb 0 0.6
Rload vfb 0 1k
.end
