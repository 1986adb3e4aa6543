use std::io::Write;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

/// Worker count: KILODAYDRIFT_JOBS, else the number of cores.
pub fn workers() -> usize {
    if let Some(count) = std::env::var("KILODAYDRIFT_JOBS").ok().and_then(|text| text.parse::<usize>().ok()) {
        return count.max(1);
    }
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

/// Runs each job on one of `workers` threads and returns the results in job order. Each thread
/// runs one job at a time, so one ngspice process runs per worker.
pub fn run_all<J: Sync, R: Send>(label: &str, jobs: &[J], workers: usize, work: impl Fn(&J) -> crate::Result<R> + Sync) -> Vec<crate::Result<R>> {
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let failed = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<crate::Result<R>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    let started = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= jobs.len() {
                    break;
                }
                let result = work(&jobs[index]);
                if result.is_err() {
                    failed.fetch_add(1, Ordering::SeqCst);
                }
                results.lock().unwrap()[index] = Some(result);
                let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                let elapsed = started.elapsed().as_secs_f64();
                let left = elapsed / finished as f64 * (jobs.len() - finished) as f64;
                let mut err = std::io::stderr().lock();
                let _ = write!(err, "\r{label}: {finished}/{} jobs done, {} failed, about {left:.0} s left   ", jobs.len(), failed.load(Ordering::SeqCst));
                if finished == jobs.len() {
                    let _ = writeln!(err);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}
