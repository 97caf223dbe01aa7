"""Stage 3: the weak-inversion current law and the delay constant K."""
