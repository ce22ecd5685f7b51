# Controller testbench: a Gray check that failed on every edge

The testbench checks that each feedback edge changes exactly one bit of the Gray word that
crosses into the reference domain. The first check used `$countones(gray ^ last) != 1` on the
hierarchical Gray register, and under Icarus 13 it reported an error on edges whose printed words
differed in one bit (001 after 000). The same test written as a one-hot check,
`change != 0 && (change & (change - 1)) == 0`, passes on every edge and fails on a two-bit change.

Fix: the testbench uses the one-hot form.
