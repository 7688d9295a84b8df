// Work items grouped by bench, so that a bench stays on one worker and its library copy is opened once.
use crate::progress;
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use std::sync::Mutex;
use std::thread::ThreadId;

/// The items of one bench that one worker runs in a row.
#[derive(Clone, Debug, PartialEq)]
struct Unit<'a> {
    bench: &'a str,
    indices: Vec<usize>,
}

/// Runs `work` on every item on the current rayon pool's threads and returns the results in
/// the items' order. Every bench's items go to one worker as a whole, and a bench is split
/// only when there are fewer benches than workers.
pub fn grouped<I: Sync, T: Send>(items: &[(String, I)], work: &(dyn Fn(&I) -> Result<T> + Sync)) -> Vec<Result<T>> {
    let workers = rayon::current_num_threads().max(1);
    let units = units(items, workers);
    let tasks = workers.min(units.len());
    let pending = Mutex::new(units);
    let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    let scope = progress::current_scope();
    progress::queued(items.len() as u64);
    rayon::scope(|s| {
        for _ in 0..tasks {
            s.spawn(|_| loop {
                let unit = {
                    let mut pending = pending.lock().unwrap();
                    let held = crate::spice::session::held_benches();
                    let elsewhere = held_elsewhere();
                    match pick(&pending, &held, &elsewhere) {
                        Some(at) => pending.remove(at),
                        None => break,
                    }
                };
                for index in unit.indices {
                    let result = progress::in_item(scope, || work(&items[index].1));
                    results.lock().unwrap()[index] = Some(result);
                    progress::done(1);
                }
                publish(crate::spice::session::held_benches());
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|r| r.unwrap_or_else(|| Err(anyhow!("work item was never run")))).collect()
}

/// The items grouped by bench in the order of each bench's first item. While there are fewer
/// units than workers, the unit with the most items for each of its bench's parts is split
/// once more, into runs of consecutive items.
fn units<I>(items: &[(String, I)], workers: usize) -> Vec<Unit<'_>> {
    let mut groups: Vec<Unit> = Vec::new();
    let mut at: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, (bench, _)) in items.iter().enumerate() {
        let group = *at.entry(bench.as_str()).or_insert_with(|| {
            groups.push(Unit { bench: bench.as_str(), indices: Vec::new() });
            groups.len() - 1
        });
        groups[group].indices.push(index);
    }

    let mut parts = vec![1usize; groups.len()];
    while parts.iter().sum::<usize>() < workers {
        let widest = (0..groups.len()).filter(|g| parts[*g] < groups[*g].indices.len()).max_by(|a, b| {
            let load = |g: usize| groups[g].indices.len() as f64 / parts[g] as f64;
            load(*a).total_cmp(&load(*b)).then(b.cmp(a))
        });
        match widest {
            Some(g) => parts[g] += 1,
            None => break,
        }
    }

    let mut units = Vec::new();
    for (group, count) in groups.into_iter().zip(parts) {
        let size = group.indices.len();
        for part in 0..count {
            let (from, to) = (part * size / count, (part + 1) * size / count);
            units.push(Unit { bench: group.bench, indices: group.indices[from..to].to_vec() });
        }
    }
    units
}

/// The unit a worker takes next: one of a bench it holds, else one of a bench no other worker
/// holds, else any. Among those, the one with the most items, the earliest on a tie.
fn pick(pending: &[Unit], held: &[String], elsewhere: &[String]) -> Option<usize> {
    let largest = |keep: &dyn Fn(&Unit) -> bool| {
        let mut best: Option<usize> = None;
        for (at, unit) in pending.iter().enumerate() {
            if keep(unit) && best.is_none_or(|b| unit.indices.len() > pending[b].indices.len()) {
                best = Some(at);
            }
        }
        best
    };
    largest(&|u| held.iter().any(|h| h == u.bench)).or_else(|| largest(&|u| !elsewhere.iter().any(|e| e == u.bench))).or_else(|| largest(&|_| true))
}

// Benches held by each worker thread

static HOLDINGS: Mutex<Vec<(ThreadId, Vec<String>)>> = Mutex::new(Vec::new());

/// Takes a thread's entry out of HOLDINGS when the thread ends, since a pool's threads end
/// with the pool and a later pool must not see their copies as taken.
struct Holder(ThreadId);

impl Drop for Holder {
    fn drop(&mut self) {
        HOLDINGS.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).retain(|(id, _)| *id != self.0);
    }
}

thread_local! {
    static HOLDER: Holder = Holder(std::thread::current().id());
}

fn publish(held: Vec<String>) {
    let id = HOLDER.with(|holder| holder.0);
    let mut holdings = HOLDINGS.lock().unwrap();
    match holdings.iter_mut().find(|(thread, _)| *thread == id) {
        Some(entry) => entry.1 = held,
        None => holdings.push((id, held)),
    }
}

fn held_elsewhere() -> Vec<String> {
    let id = std::thread::current().id();
    HOLDINGS.lock().unwrap().iter().filter(|(thread, _)| *thread != id).flat_map(|(_, held)| held.iter().cloned()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::time::Duration;

    fn pool(threads: usize) -> rayon::ThreadPool {
        rayon::ThreadPoolBuilder::new().num_threads(threads).build().unwrap()
    }

    fn benches(units: &[Unit]) -> Vec<(String, usize)> {
        units.iter().map(|u| (u.bench.to_string(), u.indices.len())).collect()
    }

    #[test]
    fn every_item_once_in_order() {
        let items: Vec<(String, usize)> = (0..50).map(|i| (format!("bench{}", i % 4), i)).collect();
        let results = pool(3).install(|| grouped(&items, &|i: &usize| Ok(i * 2)));
        let values: Vec<usize> = results.into_iter().map(|r| r.unwrap()).collect();
        assert_eq!(values, (0..50).map(|i| i * 2).collect::<Vec<_>>());
    }

    #[test]
    fn order_kept_with_unequal_work_both_ways() {
        let items: Vec<(String, u64)> = (0..12).map(|i| (format!("bench{}", i % 3), i)).collect();
        for slow_first in [true, false] {
            let results = pool(3).install(|| {
                grouped(&items, &|i: &u64| {
                    let pause = if slow_first { 12 - i } else { i + 1 };
                    std::thread::sleep(Duration::from_millis(3 * pause));
                    Ok(*i)
                })
            });
            let values: Vec<u64> = results.into_iter().map(|r| r.unwrap()).collect();
            assert_eq!(values, (0..12).collect::<Vec<_>>(), "slow first: {slow_first}");
        }
    }

    #[test]
    fn a_bench_stays_on_one_worker_when_benches_outnumber_workers() {
        let items: Vec<(String, usize)> = (0..30).map(|i| (format!("bench{}", i % 5), i)).collect();
        let results = pool(2).install(|| {
            grouped(&items, &|i: &usize| {
                std::thread::sleep(Duration::from_millis(1 + (*i as u64 % 3)));
                Ok(rayon::current_thread_index().unwrap())
            })
        });
        let threads: Vec<usize> = results.into_iter().map(|r| r.unwrap()).collect();
        for bench in 0..5 {
            let on: Vec<usize> = (bench..30).step_by(5).map(|i| threads[i]).collect();
            assert!(on.iter().all(|t| *t == on[0]), "bench{bench} ran on threads {on:?}");
        }
    }

    #[test]
    fn whole_benches_when_they_outnumber_workers() {
        let items: Vec<(String, ())> = ["a", "b", "a", "c", "a"].iter().map(|b| (b.to_string(), ())).collect();
        let whole = units(&items, 3);
        assert_eq!(benches(&whole), vec![("a".into(), 3), ("b".into(), 1), ("c".into(), 1)]);
        assert_eq!(whole[0].indices, vec![0, 2, 4]);
    }

    #[test]
    fn the_largest_bench_splits_when_workers_outnumber_benches() {
        let items: Vec<(String, ())> = (0..10).map(|i| (if i < 8 { "a" } else { "b" }.to_string(), ())).collect();
        // four workers: a splits into three parts of two or three items, b stays whole
        let split = units(&items, 4);
        assert_eq!(benches(&split), vec![("a".into(), 2), ("a".into(), 3), ("a".into(), 3), ("b".into(), 2)]);
        assert_eq!(split[0].indices, vec![0, 1]);
        assert_eq!(split[3].indices, vec![8, 9]);
        // with the benches in the other order the larger one still splits
        let swapped: Vec<(String, ())> = (0..10).map(|i| (if i < 2 { "b" } else { "a" }.to_string(), ())).collect();
        assert_eq!(benches(&units(&swapped, 4)), vec![("b".into(), 2), ("a".into(), 2), ("a".into(), 3), ("a".into(), 3)]);
    }

    #[test]
    fn no_split_past_one_item_per_part() {
        let items: Vec<(String, ())> = vec![("a".into(), ()), ("a".into(), ())];
        assert_eq!(benches(&units(&items, 8)), vec![("a".into(), 1), ("a".into(), 1)]);
        assert!(units::<()>(&[], 4).is_empty());
    }

    #[test]
    fn pick_prefers_held_then_free_then_largest() {
        let unit = |bench, count| Unit { bench, indices: (0..count).collect() };
        let pending = vec![unit("a", 2), unit("b", 5), unit("c", 3)];
        let none: Vec<String> = Vec::new();
        assert_eq!(pick(&pending, &none, &none), Some(1));
        assert_eq!(pick(&pending, &["c".to_string()], &none), Some(2));
        assert_eq!(pick(&pending, &none, &["b".to_string()]), Some(2));
        assert_eq!(pick(&pending, &none, &["a".into(), "b".into(), "c".into()]), Some(1));
        // equal sizes in both orders: the earlier unit
        assert_eq!(pick(&[unit("a", 3), unit("b", 3)], &none, &none), Some(0));
        assert_eq!(pick(&[unit("b", 3), unit("a", 3)], &none, &none), Some(0));
        assert_eq!(pick(&[], &none, &none), None);
    }

    #[test]
    fn errors_come_back_at_their_item() {
        let items: Vec<(String, usize)> = (0..5).map(|i| ("b".to_string(), i)).collect();
        let results = grouped(&items, &|i: &usize| if *i == 3 { Err(anyhow!("three")) } else { Ok(*i) });
        assert!(results[3].is_err() && results[4].is_ok());
    }
}
