# Datasheet test

## Performance

<!-- performance begin -->
Hand table.
<!-- performance end -->

## Layout

<!-- layout begin -->
Hand layout table.
<!-- layout end -->

Prose after the tables.
