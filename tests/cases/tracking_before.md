# Tracking of the filter's edge against the replica

An older introduction.

## Run before

First run's table.

## Run after

Second run's table.
