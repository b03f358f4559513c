# Block

## Results

<!-- generated: results -->
<!-- end generated: results -->

Between the blocks.

<!-- generated: cells -->
an old table
<!-- end generated: cells -->

The end.
