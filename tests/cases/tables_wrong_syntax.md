# Block

<!-- generated: electrical -->
<!-- end generated: electrical -->
