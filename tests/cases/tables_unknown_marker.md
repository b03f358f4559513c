# Block

<!-- generated: results -->
<!-- end generated: results -->

<!-- generated: noise -->
<!-- end generated: noise -->
