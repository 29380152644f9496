import concurrent.futures
import ctypes
import multiprocessing
import os
import signal

PR_SET_PDEATHSIG = 1


class Interrupted(Exception):
    pass


def start_worker(parent):
    """Leave SIGINT to the parent and have the kernel kill this worker when the parent dies."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    # the kernel sends the signal when the thread that spawned this worker ends, and submit in run spawns every worker
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        error = ctypes.get_errno()
        raise OSError(error, f"prctl(PR_SET_PDEATHSIG): {os.strerror(error)}")

    # the parent may have died before the prctl call, and then no signal will come
    if os.getppid() != parent:
        os._exit(1)


def run(tasks, count, done=None):
    """Run (function, args) pairs in count spawned workers and return their results in task order.
    done(index, result) is called in the parent as each task finishes."""
    pool = concurrent.futures.ProcessPoolExecutor(count, mp_context=multiprocessing.get_context("spawn"),
                                                  initializer=start_worker, initargs=(os.getpid(),))
    results, finished = [None] * len(tasks), 0
    handler = signal.getsignal(signal.SIGINT)
    try:
        # the workers are spawned here, and an ignored SIGINT survives their exec, which covers a
        # Ctrl-C that reaches them before start_worker has run
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        try:
            futures = {pool.submit(function, *args): index for index, (function, args) in enumerate(tasks)}
        finally:
            signal.signal(signal.SIGINT, handler)

        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            finished += 1
            if done is not None:
                done(index, results[index])
    except KeyboardInterrupt:
        # a second Ctrl-C must not cut the clean-up short
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        try:
            stop(pool)
        finally:
            signal.signal(signal.SIGINT, handler)
        raise Interrupted(f"{finished} of {len(tasks)} tasks finished") from None
    except BaseException:
        stop(pool)
        raise
    pool.shutdown()
    return results


def stop(pool):
    """Cancel the queued tasks and kill the workers at once, without waiting for the running tasks."""
    # the executor has no public way to end its workers before Python 3.14
    processes = list((pool._processes or {}).values())
    manager = pool._executor_manager_thread
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.kill()
    for process in processes:
        process.join()

    # the manager thread also joins the workers, and reaps them only once it has seen them die
    if manager is not None:
        manager.join()
