# Lost vectors in the comparator benches

## Failure

The first noise and offset benches stopped with "no such variable". A vector made with `let` belongs to the plot that is current at the time, and every new analysis (op, ac, noise, tran) makes a new current plot, so values kept across analyses were no longer found. In the offset bench, `>` inside `let` was also read as output redirection, so no decision was formed.

## Fix

Values that must outlive an analysis are copied into shell variables with `set name = "$&vector"` and read back as `$name`. Comparisons use `gt`. A bench prints its figure only after every value that it rests on was formed.
