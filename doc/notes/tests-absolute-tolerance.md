# Tests whose tolerance swallowed the answer

## Failure

Many assertions on quantities in seconds, farads or coulombs compared with `pytest.approx` or
`np.allclose` at their default absolute tolerances, 1e-12 and 1e-8. Against values of
femtoseconds to picoseconds, or against the 7.5 ns reference period, those tolerances passed
any answer, twice or half the right one included. One hand value was wrong and still passed:
the edge jitter of a five-edge chain was given as 0.1118 ps, where its own variance of 5e-27 s²
gives 70.7 fs.

## Cause

An absolute tolerance of `pytest.approx` applies even when `rel=` is given, and
`np.allclose`'s `atol` is added to its relative term.

## Fix

Every such assertion in tests/ states a tolerance that a factor of 2 breaks (`abs=0` with a
relative tolerance, or an absolute one of 1e-15 s). Each assertion was checked at twice and at
half its expected value. The chain's value is 70.7 fs, with its derivation beside it. No product
code was wrong behind these tests.
