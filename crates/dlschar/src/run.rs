use std::path::Path;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// Runs a deck in its own folder with one ngspice thread and returns what ngspice printed.
pub fn ngspice(folder: &Path, deck: &str) -> Result<String, String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    for entry in std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))? {
        let path = entry.map_err(|error| error.to_string())?.path();
        if path.extension().is_some_and(|extension| extension == "txt") {
            std::fs::remove_file(&path).map_err(|error| format!("{}: {error}", path.display()))?;
        }
    }
    std::fs::write(folder.join("run.sp"), deck).map_err(|error| format!("{}: {error}", folder.display()))?;
    let result = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("ngspice could not be started: {error}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    std::fs::write(folder.join("run.log"), &log).map_err(|error| format!("{}: {error}", folder.display()))?;
    if !result.status.success() {
        return Err(format!("{}: ngspice exited with {}", folder.join("run.log").display(), result.status));
    }
    for line in log.lines() {
        let lower = line.to_lowercase();
        if lower.starts_with("error") || lower.contains("timestep too small") || lower.contains("aborted") {
            return Err(format!("{}: {line}", folder.join("run.log").display()));
        }
    }
    Ok(log)
}

/// Runs tasks on a fixed number of workers and returns their results in the tasks' order.
pub fn parallel<T: Send, F: FnOnce() -> T + Send>(tasks: Vec<F>, workers: usize) -> Vec<T> {
    let count = tasks.len();
    let queue: Vec<Mutex<Option<F>>> = tasks.into_iter().map(|task| Mutex::new(Some(task))).collect();
    let results: Vec<Mutex<Option<T>>> = (0..count).map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(count.max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= count {
                    break;
                }
                let task = queue[index].lock().unwrap().take().unwrap();
                let result = task();
                *results[index].lock().unwrap() = Some(result);
            });
        }
    });
    results.into_iter().map(|result| result.into_inner().unwrap().unwrap()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_keep_the_tasks_order() {
        let tasks: Vec<_> = (0..7).map(|number| move || number * 10).collect();
        assert_eq!(parallel(tasks, 3), [0, 10, 20, 30, 40, 50, 60]);
    }

    #[test]
    fn a_failing_deck_fails() {
        let folder = std::env::temp_dir().join(format!("dlschar_run_{}", std::process::id()));
        let error = ngspice(&folder, "broken\nv1 a 0 1\nr1 a 0 nomodel\n.control\nop\nquit\n.endc\n.end\n");
        assert!(error.is_err(), "{error:?}");
    }
}
