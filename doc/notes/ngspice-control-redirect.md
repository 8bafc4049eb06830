# Comparison operators in ngspice control scripts

## Finding

In a first version of the check decks, `let got = level > half` set got to the measured level and wrote a file named half into the run folder. In the control language `>` on a command line is output redirection, so every sampled level counted as a mismatch.

## Fix

The decks use the word operators (gt, lt, eq, ne) in let, if and while.
