from .checks import TESTS
from .measured import capacitance, delay
from .runner import Context, Outcome, Runner, _session


def run_job(context, job):
    session, cache = _session(context)
    runner = Runner(context, session, cache)
    runner.label = job.ident
    try:
        if job.kind in TESTS:
            values, extra, trace = TESTS[job.kind](runner, job).table()
        else:
            values, extra, trace = {"delay": delay, "capacitance": capacitance}[job.kind](runner, job)
    except Exception as error:
        # the runs made so far are already in the cache, failed ones as failed
        return Outcome(job.ident, None, None, [], runner.simulated, runner.cached,
                       f"{type(error).__name__}: {error}", runner.points, tuple(runner.seconds))
    return Outcome(job.ident, values, extra, trace, runner.simulated, runner.cached, points=runner.points,
                   seconds=tuple(runner.seconds))
