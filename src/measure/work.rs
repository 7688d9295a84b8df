// Work items grouped by bench, so a worker rarely opens a new library copy.
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use std::sync::Mutex;

/// Runs `work` on every item on the current rayon pool's threads. A worker keeps taking items
/// of the bench its library copy holds; when those run out it takes the bench with the most
/// items for each worker already on it, so that two workers rarely load the same bench.
/// Results come back in the items' order. `prefix` turns an item's bench into the name the
/// session layer holds it by.
pub fn grouped<I: Sync, T: Send>(items: &[(String, I)], work: &(dyn Fn(&I) -> Result<T> + Sync)) -> Vec<Result<T>> {
    grouped_held(items, "", work)
}

pub fn grouped_held<I: Sync, T: Send>(items: &[(String, I)], prefix: &str, work: &(dyn Fn(&I) -> Result<T> + Sync)) -> Vec<Result<T>> {
    let mut queues: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (index, (bench, _)) in items.iter().enumerate().rev() {
        queues.entry(bench.as_str()).or_default().push(index);
    }
    let queues = Mutex::new(queues);
    let on: Mutex<BTreeMap<&str, usize>> = Mutex::new(BTreeMap::new());
    let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    let workers = rayon::current_num_threads().max(1);
    rayon::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|_| {
                let held = crate::spice::session::held_benches();
                let mut holding: Option<&str> = None;
                loop {
                    let next = {
                        let mut queues = queues.lock().unwrap();
                        let mut on = on.lock().unwrap();
                        let mine = |b: &str| holding == Some(b) || held.iter().any(|h| *h == format!("{prefix}{b}"));
                        let current = queues.iter().find(|(b, q)| !q.is_empty() && mine(b)).map(|(b, _)| *b);
                        let bench = match current {
                            Some(b) => b,
                            None => match queues.iter().filter(|(_, q)| !q.is_empty()).max_by_key(|(b, q)| q.len() * 1000 / (1 + on.get(*b).copied().unwrap_or(0))) {
                                Some((b, _)) => *b,
                                None => break,
                            },
                        };
                        if holding != Some(bench) {
                            if let Some(old) = holding {
                                *on.entry(old).or_default() -= 1;
                            }
                            *on.entry(bench).or_default() += 1;
                        }
                        holding = Some(bench);
                        queues.get_mut(bench).and_then(|q| q.pop())
                    };
                    let Some(index) = next else { break };
                    let result = work(&items[index].1);
                    results.lock().unwrap()[index] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|r| r.unwrap_or_else(|| Err(anyhow!("work item was never run")))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_item_once_in_order() {
        let pool = rayon::ThreadPoolBuilder::new().num_threads(3).build().unwrap();
        let items: Vec<(String, usize)> = (0..50).map(|i| (format!("bench{}", i % 4), i)).collect();
        let results = pool.install(|| grouped(&items, &|i: &usize| Ok(i * 2)));
        let values: Vec<usize> = results.into_iter().map(|r| r.unwrap()).collect();
        assert_eq!(values, (0..50).map(|i| i * 2).collect::<Vec<_>>());
    }

    #[test]
    fn errors_come_back_at_their_item() {
        let items: Vec<(String, usize)> = (0..5).map(|i| ("b".to_string(), i)).collect();
        let results = grouped(&items, &|i: &usize| if *i == 3 { Err(anyhow!("three")) } else { Ok(*i) });
        assert!(results[3].is_err() && results[4].is_ok());
    }
}
