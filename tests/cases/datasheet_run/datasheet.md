# Datasheet test

<!-- generated ready: old text -->
stale ready text
<!-- end of generated ready -->

<!-- generated electrical: old text -->
stale table
<!-- end of generated electrical -->

<!-- generated startup: old text -->
<!-- end of generated startup -->

<!-- generated layout: old text -->
<!-- end of generated layout -->
